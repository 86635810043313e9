Glitch impulse of trimdac8 at the code 127 to 128 transition
* CLK runs at fsample and is high for the first half of each period. The code is 127 from the start and
* changes to 128 when the first falling CLK edge has ended. All eight data bits move, every input of the
* thermometer decoder with them, and at the next rising edge one more unary cell turns on while the three
* binary cells turn off. IOUT and IOUTB each drive rload in parallel with cload to ground.
* An operating point at each code gives the two settled values of IOUT, and checkercell.measure.glitch
* takes the area of IOUT outside the band between them over the 500 ns after the 50 percent point of
* that rising edge. A transient that stays between the two settled values, the feedthrough of the rising
* CLK edge among them, adds nothing, so the figure is not the net glitch impulse.
.options reltol=1e-5
.param rate={fsample}
.param period={1 / rate} edge=1n change={period / 2 + edge}
.csparam high={vdd}
.csparam tstop={period + period / 2 + 2 * edge}

vdd vdd 0 {vdd}
iref iref 0 80n
vclk clk 0 pulse({vdd} 0 {period / 2} {edge} {edge} {period / 2 - edge} {period})
vlow low 0 dc 0 pwl(0 {vdd} {change} {vdd} {change + edge} 0)
vtop top 0 dc 0 pwl(0 0 {change} 0 {change + edge} {vdd})
xdut vdd 0 iref clk low low low low low low low top iout ioutb trimdac8
rout iout 0 {rload}
cout iout 0 {cload}
routb ioutb 0 {rload}
coutb ioutb 0 {cload}

.control
set wr_singlescale
set wr_vecnames
* code 127
alter vlow dc = $&high
alter vtop dc = 0
op
let settled = v(iout)
set at127 = "$&settled"
* code 128
alter vlow dc = 0
alter vtop dc = $&high
op
let settled = v(iout)
set at128 = "$&settled"
echo "edge code iout" > glitch_dc.txt
echo "0 127 $at127" >> glitch_dc.txt
echo "1 128 $at128" >> glitch_dc.txt
tran 1n $&tstop
wrdata glitch.txt v(clk) v(iout)
.endc
.end
