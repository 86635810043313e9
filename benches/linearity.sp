Static linearity of trimdac8 over all 256 codes in one DC sweep with CLK held high
* The latches are transparent while CLK is high, so every code settles in the DC solution. One swept
* source carries the code, and behavioural sources turn it into the eight data bits, each bit changing
* halfway between two integer codes. IOUT and IOUTB each drive rload to VSS through a 0 V source that
* reads the current. checkercell.measure.linearity reads the currents and prints the figures.
* One LSB is 0.4 percent of full scale, so the tolerance is tightened as in the sizing study.
.options reltol=1e-6

vdd vdd 0 {vdd}
iref iref 0 80n
vclk clk 0 {vdd}
vcode code 0 0
bd0 d0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bd1 d1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bd2 d2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bd3 d3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bd4 d4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bd5 d5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bd6 d6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bd7 d7 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
xdut vdd 0 iref clk d0 d1 d2 d3 d4 d5 d6 d7 iout ioutb trimdac8

* LOADS
vout iout out 0
rout out 0 {rload}
voutb ioutb outb 0
routb outb 0 {rload}

.control
set wr_singlescale
set wr_vecnames
dc vcode 0 255 1
wrdata linearity.txt i(vout)
.endc
.end
