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
* One strobe period high, rising at 10 ns, as at the start of period 14.
vstrobe_source strobe_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 30.75n 62.5n)
rstrobe strobe_src strobe 50

* DEVICE UNDER TEST
xdut vinp vinn vrefp vrefn strobe cmp_hi cmp_ge_lo vdd 0 hormac_subadc
cload_hi cmp_hi 0 5f
cload_lo cmp_ge_lo 0 5f

.control
set noaskquit

* The control logic registers the decisions 25 ns after the rising strobe (period 15);
* the hold point lies 25 ns into the reset phase.
let edge = 10.25n
let valid_at = edge + 25n
let hold_at = 41.5n + 25n
let window = 0.080
let steps = 8
let trials = 2 * (steps + 2)

let trial_vd = vector(trials)
let trial_hi = vector(trials)
let trial_lo = vector(trials)
let trial_hi_hold = vector(trials)
let trial_lo_hold = vector(trials)
let trial_hi_delay = vector(trials)
let trial_lo_delay = vector(trials)
let trial_count = 0
let first_run = 1

* BISECTION
* Each trial is one strobe from a fresh operating point; the mismatch draw stays for the whole run.
let search = 0
while search < 2
  let centre = 0.125 - 0.25 * search
  let below = centre - window
  let above = centre + window
  let step = 0
  while step < steps + 2
    if step = 0
      let vd = below
    else
      if step = 1
        let vd = above
      else
        let vd = (below + above) / 2
      end
    end
    alter vinp_source dc = 0.6 + vd / 2
    alter vinn_source dc = 0.6 - vd / 2
    tran 20p 68n

    let half = vdd / 2
    let race_hi = abs(v(xdut.xhi.set) - v(xdut.xhi.clear))
    let race_lo = abs(v(xdut.xlo.set) - v(xdut.xlo.clear))
    meas tran decided_hi find v(cmp_hi) at=$&valid_at
    meas tran decided_lo find v(cmp_ge_lo) at=$&valid_at
    meas tran held_hi find v(cmp_hi) at=$&hold_at
    meas tran held_lo find v(cmp_ge_lo) at=$&hold_at
    meas tran resolved_hi when race_hi=$&half rise=1 from=$&edge
    meas tran resolved_lo when race_lo=$&half rise=1 from=$&edge

    if first_run
      meas tran supply_idle avg i(vsupply) from=2n to=9n
      meas tran supply_charge integ i(vsupply) from=9n to=66n
      meas tran ladder_current avg i(vrefp_source) from=2n to=9n
      let idle_ua = -supply_idle * 1e6
      let comparator_ua = -(supply_charge + supply_idle * (500n - 57n)) / 500n / 2 * 1e6
      let ladder_ua = -ladder_current * 1e6
      let first_run = 0
    end

    let n = trial_count
    let const.trial_vd[n] = vd
    let const.trial_hi[n] = decided_hi / vdd
    let const.trial_lo[n] = decided_lo / vdd
    let const.trial_hi_hold[n] = held_hi / vdd
    let const.trial_lo_hold[n] = held_lo / vdd
    let const.trial_hi_delay[n] = resolved_hi - edge
    let const.trial_lo_delay[n] = resolved_lo - edge
    let trial_count = trial_count + 1

    if search = 0
      let decision = decided_hi
    else
      let decision = decided_lo
    end
    if step > 1
      if decision > half
        let above = vd
      else
        let below = vd
      end
    end
    destroy all
    let step = step + 1
  end
  let search = search + 1
end

* RESULTS
setplot const
print idle_ua comparator_ua ladder_ua
let decision_ns = vecmax(trial_hi_delay) * 1e9
let decision_lo_ns = vecmax(trial_lo_delay) * 1e9
print decision_ns decision_lo_ns
setplot new
let vd = const.trial_vd
let hi = const.trial_hi
let lo = const.trial_lo
let hi_hold = const.trial_hi_hold
let lo_hold = const.trial_lo_hold
let hi_delay = const.trial_hi_delay
let lo_delay = const.trial_lo_delay
set wr_vecnames
set wr_singlescale
wrdata trials.txt vd hi lo hi_hold lo_hold hi_delay lo_delay
.endc
