Charge-weighted noise of two unequal capacitors sampled through their own resistors
* Whatever the resistors, the charge-weighted voltage of capacitors at thermal equilibrium carries
* kT/(C1 + C2): 74.1 uVrms at 125 C for 1 pF in all. The plain mean of the two plates would carry 85.6 uVrms
* and the smaller capacitor alone 148.3 uVrms.

.temp 125
vsrc src 0 dc 0 ac 1
rshared src common 500
rfirst common first 1.5k
rsecond common second 4k
cfirst first 0 0.25p
csecond second 0 0.75p
esample sample 0 value={(0.25 * V(first) + 0.75 * V(second)) / (0.25 + 0.75)}

.control
noise v(sample) vsrc dec 20 1k 100g 1
print all > charge_weighted_rc.txt
.endc
.end
