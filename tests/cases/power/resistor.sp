Resistor loads on the supply of the power bench in place of trimdac8
* Each resistor returns through a 0 V source of its own, so that the supply current splits into the
* same parts as in benches/power.sp. Nothing switches with CLK.
.param period=1u edge=1n
.csparam tstop={5 * period + 2 * edge}

vdd vdd 0 1.8
vss low 0 0
vref ref 0 0
vclk clk 0 pulse(1.8 0 {period / 2} {edge} {edge} {period / 2 - edge} {period})
rout vdd out 10k
vout out 0 0
routb vdd outb 40k
voutb outb 0 0
rref vdd ref 1meg
rlow vdd low 200k

.control
set wr_singlescale
set wr_vecnames
tran 1n $&tstop
let supply = -i(vdd)
let outputs = i(vout) + i(voutb)
let reference = i(vref)
let returned = i(vss)
wrdata power.txt v(clk) v(vdd) supply outputs reference returned
.endc
.end
