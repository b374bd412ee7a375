HORMAC sub-ADC thresholds
.include "$ROOT/spice/hormac_subadc.spice"

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vrefp_source vrefp_src 0 0.85
vrefn_source vrefn_src 0 0.35
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50

* INPUT
* The control section moves both sources to each trial's differential input.
vinp_source vinp_src 0 0.6
vinn_source vinn_src 0 0.6
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* MDAC sampling network seen at the pins
rsample_p vinp plate_p 200
rsample_n vinn plate_n 200
csample_p plate_p 0 1p
csample_n plate_n 0 1p

* STROBE
* One clock period high, rising at 10 ns as at the start of period 14
vstrobe_source strobe_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 30.75n 62.5n)
rstrobe strobe_src strobe 50

* DEVICE UNDER TEST
xdut vinp vinn vrefp vrefn strobe cmp_hi cmp_ge_lo vdd 0 hormac_subadc
cload_hi cmp_hi 0 5f
cload_lo cmp_ge_lo 0 5f

.control
set noaskquit

* The logic registers the decisions one period after the rising strobe, so each
* decision is read 25 ns after it and again 7.5 ns into the reset phase.
let edge = 10.25n
let valid_at = edge + 25n
let hold_at = 41.5n + 7.5n
let window = 0.080
let steps = 7
let trials = 2 * steps

let trial_vd = vector(trials)
let trial_hi = vector(trials)
let trial_lo = vector(trials)
let trial_hi_hold = vector(trials)
let trial_lo_hold = vector(trials)
let trial_hi_delay = vector(trials)
let trial_lo_delay = vector(trials)
let count = 0
let idle_ua = 0
let comparator_ua = 0
let ladder_ua = 0

* BISECTION
* Every trial is one strobe from a fresh operating point. The mismatch draw is
* made once when the deck is read, so it holds for every trial.
let search = 0
while search < 2
  let below = 0.125 - 0.25 * search - window
  let above = 0.125 - 0.25 * search + window
  let step = 0
  while step < steps
    let vd = (below + above) / 2
    alter vinp_source dc = 0.6 + vd / 2
    alter vinn_source dc = 0.6 - vd / 2
    tran 1n 50n

    let supply = mean(v(vdd))
    let half = supply / 2
    let race_hi = abs(v(xdut.xhi.set) - v(xdut.xhi.clear))
    let race_lo = abs(v(xdut.xlo.set) - v(xdut.xlo.clear))
    meas tran decided_hi find v(cmp_hi) at=$&valid_at
    meas tran decided_lo find v(cmp_ge_lo) at=$&valid_at
    meas tran held_hi find v(cmp_hi) at=$&hold_at
    meas tran held_lo find v(cmp_ge_lo) at=$&hold_at
    meas tran resolved_hi when race_hi=$&half rise=1 from=$&edge
    meas tran resolved_lo when race_lo=$&half rise=1 from=$&edge

    * Supply charge of one decision, the idle current after it, and the ladder current
    if count = 0
      meas tran idle_current avg i(vsupply) from=46n to=50n
      meas tran decision_charge integ i(vsupply) from=9n to=46n
      meas tran ladder_current avg i(vrefp_source) from=46n to=50n
      let const.idle_ua[0] = -idle_current * 1e6
      let const.comparator_ua[0] = -(decision_charge + idle_current * (500n - 37n)) / 500n / 2 * 1e6
      let const.ladder_ua[0] = -ladder_current * 1e6
    end

    let const.trial_vd[count] = vd
    let const.trial_hi[count] = decided_hi / supply
    let const.trial_lo[count] = decided_lo / supply
    let const.trial_hi_hold[count] = held_hi / supply
    let const.trial_lo_hold[count] = held_lo / supply
    let const.trial_hi_delay[count] = resolved_hi - edge
    let const.trial_lo_delay[count] = resolved_lo - edge
    let count = count + 1

    if search = 0
      let decision = decided_hi
    else
      let decision = decided_lo
    end
    if decision > half
      let above = vd
    else
      let below = vd
    end
    destroy all
    let step = step + 1
  end
  let search = search + 1
end

* RESULTS
setplot const
print idle_ua comparator_ua ladder_ua
setplot new
let vd = const.trial_vd
let hi = const.trial_hi
let lo = const.trial_lo
let hi_hold = const.trial_hi_hold
let lo_hold = const.trial_lo_hold
let hi_delay = const.trial_hi_delay
let lo_delay = const.trial_lo_delay
setscale vd
set wr_vecnames
set wr_singlescale
wrdata trials.txt hi lo hi_hold lo_hold hi_delay lo_delay
.endc
