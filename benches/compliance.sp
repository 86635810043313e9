Full-scale drift of trimdac8 while IOUT is swept from 0 V to the compliance limit
* Code 255 with CLK held high. A source forces IOUT from 0 V to vout_max and reads its current,
* and IOUTB is held at 0 V. checkercell.measure.compliance prints the drift in LSB, with the LSB
* taken as the current at 0 V over 255.
.options reltol=1e-6

vdd vdd 0 {vdd}
.csparam top={vout_max}
iref iref 0 80n
vclk clk 0 {vdd}
xdut vdd 0 iref clk vdd vdd vdd vdd vdd vdd vdd vdd iout ioutb trimdac8
vforce iout 0 0
voutb ioutb 0 0

.control
set wr_singlescale
set wr_vecnames
dc vforce 0 $&top 10m
let current = i(vforce)
wrdata compliance.txt current
.endc
.end
