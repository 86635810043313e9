Start-up of bias_mirror from VDD = 0 V and from both gate lines held at VDD
* In the first copy VDD ramps from 0 V in 10 us with every node at 0 V. The second copy starts on
* its full supply with IREF and VBC at VDD, every PMOS off, the state a mirror could rest in.
* The user's 80 nA sink is an ideal source that fades to zero as IREF nears ground, as a transistor
* sink would. A unary source on each mirror shows the array current, printed at 60 us.

* RAMPED SUPPLY
vdd vdd 0 pwl(0 0 10u {vdd})
bsink iref 0 i = 80n * (1 - exp(-max(v(iref), 0) / 0.05))
xbias vdd 0 iref vbc bias_mirror
xsource vdd 0 iref vbc d unit_source
vd d 0 0

* GATE LINES HELD AT VDD
vheld held 0 {vdd}
bheldsink irefheld 0 i = 80n * (1 - exp(-max(v(irefheld), 0) / 0.05))
xheldbias held 0 irefheld vbcheld bias_mirror
xheldsource held 0 irefheld vbcheld dheld unit_source
vdheld dheld 0 0
.ic v(irefheld)={vdd} v(vbcheld)={vdd}

.control
tran 10n 60u uic
let ramped = i(vd) * 1e9
let held = i(vdheld) * 1e9
meas tran copy_na find ramped at=60u
meas tran copy_na find held at=60u
meas tran ramped_s when ramped=72 rise=last
meas tran held_s when held=72 rise=last
let start_us = ramped_s * 1e6
let held_start_us = held_s * 1e6
print start_us held_start_us
.endc
.end
