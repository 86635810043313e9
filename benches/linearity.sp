Static linearity of trimdac8 over all 256 codes in one DC sweep with CLK held high
* The latches are transparent while CLK is high, so every code settles in the DC solution. One swept
* source carries a step number n from 0 to 255, and behavioural sources turn it into the eight data bits,
* each bit changing halfway between two steps. IOUT and IOUTB each drive rload to VSS through a 0 V source
* that reads the current. checkercell.measure.linearity sorts the steps by code and prints the figures.
*
* Order of the codes. Newton starts each step from the solution of the one before, and fails far more
* often where several cells switch at once (at 3 to 4, 7 to 8, 127 to 128 in counting order), which then
* costs a fresh operating point. The steps therefore walk the codes so that each switches exactly one cell:
* the unary count u = floor(n / 8) rises by one every eight steps, and in between the binary part walks a
* Gray code, forwards for even u and backwards for odd u, so it ends each group where the next begins.
* Every intermediate value is rounded with floor(x + 0.5), because a behavioural node is only as exact as
* the Newton tolerance. v(cv) is the code of the step and is written beside the current.
*
* The one XSPICE instance, an adc_bridge reading VDD and driving nothing, is for the simulator only. Under
* ngbehavior=hsa, which the SKY130 set-up selects, ngspice solves every point of a DC sweep from scratch
* unless the circuit holds an event-driven instance; with it each point starts from the last one. It loads
* nothing in the circuit. With it the currents of codes 0 to 15 moved by under 1e-8 LSB, and the walk gave
* the currents of a counting-order sweep within 1e-6 LSB (doc/trimdac8.md).
* One LSB is 0.4 percent of full scale, so the tolerance is tightened as in the sizing study.
.options reltol=1e-6 klu

vdd vdd 0 {vdd}
iref iref 0 80n
vclk clk 0 {vdd}
vcode code 0 0
bn n 0 v = floor(v(code) + 0.5)
bu u 0 v = floor((v(n) + 0.5) / 8)
bi i 0 v = floor(v(n) - 8 * v(u) + 0.5)
bodd odd 0 v = floor(v(u) + 0.5) - 2 * floor((v(u) + 0.5) / 2)
bj j 0 v = floor(v(i) + v(odd) * (7 - 2 * v(i)) + 0.5)
bj0 j0 0 v = floor(v(j) + 0.5) - 2 * floor((v(j) + 0.5) / 2)
bj1 j1 0 v = floor((v(j) + 0.5) / 2) - 2 * floor((v(j) + 0.5) / 4)
bj2 j2 0 v = floor((v(j) + 0.5) / 4)
bb0 b0 0 v = v(j0) + v(j1) - 2 * v(j0) * v(j1)
bb1 b1 0 v = v(j1) + v(j2) - 2 * v(j1) * v(j2)
bb2 b2 0 v = v(j2)
bcv cv 0 v = 8 * v(u) + v(b0) + 2 * v(b1) + 4 * v(b2)
bd0 d0 0 v = {vdd} * v(b0)
bd1 d1 0 v = {vdd} * v(b1)
bd2 d2 0 v = {vdd} * v(b2)
bd3 d3 0 v = {vdd} * v(odd)
bd4 d4 0 v = {vdd} * (floor((v(u) + 0.5) / 2) - 2 * floor((v(u) + 0.5) / 4))
bd5 d5 0 v = {vdd} * (floor((v(u) + 0.5) / 4) - 2 * floor((v(u) + 0.5) / 8))
bd6 d6 0 v = {vdd} * (floor((v(u) + 0.5) / 8) - 2 * floor((v(u) + 0.5) / 16))
bd7 d7 0 v = {vdd} * floor((v(u) + 0.5) / 16)
xdut vdd 0 iref clk d0 d1 d2 d3 d4 d5 d6 d7 iout ioutb trimdac8

* LOADS
vout iout out 0
rout out 0 {rload}
voutb ioutb outb 0
routb outb 0 {rload}

* SIMULATOR ONLY: an event-driven instance, see above
asolver [vdd] [solver_flag] solver_bridge
.model solver_bridge adc_bridge(in_low=0.5 in_high=1.0)

.control
set wr_singlescale
set wr_vecnames
dc vcode 0 255 1
wrdata linearity.txt v(cv) i(vout)
.endc
.end
