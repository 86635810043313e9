Supply power of trimdac8 at fsample with the code alternating 0 and 255
* CLK runs at fsample and is high for the first half of each period, so the latches are transparent
* then. All eight data pins share one source that changes when a falling CLK edge has ended, as the
* block's interface asks, and the code alternates 0 and 255, so every cell, latch and buffer switches in
* every cycle. IOUT and IOUTB each drive rload in parallel with cload to ground through a 0 V source that
* reads the current. The reference sink takes 80 nA from IREF through its own 0 V source, and VSS is a
* 0 V source of its own, so that the supply current splits into the outputs, the reference and the
* current that returns through VSS (the bias branches inside the block and the digital part).
* The run covers one warm-up cycle and four measured ones. checkercell.measure.power prints the mean
* power over the four cycles that follow the first rising CLK edge, and the parts.
.param rate={fsample}
.param period={1 / rate} edge=1n
.csparam tstop={5 * period + 2 * edge}

vdd vdd 0 {vdd}
vss vss 0 0
vref iref irefsink 0
iref irefsink 0 80n
vclk clk 0 pulse({vdd} 0 {period / 2} {edge} {edge} {period / 2 - edge} {period})
vcode d 0 pulse(0 {vdd} {period / 2 + edge} {edge} {edge} {period - edge} {2 * period})
xdut vdd vss iref clk d d d d d d d d iout ioutb trimdac8
vout iout out 0
rout out 0 {rload}
cout out 0 {cload}
voutb ioutb outb 0
routb outb 0 {rload}
coutb outb 0 {cload}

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
