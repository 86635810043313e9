Settling of trimdac8 after half-scale steps, 64 to 192 and back, and after 63 to 191 and back
* CLK runs at fsample and is high for the first half of each period. The code changes when a falling CLK
* edge has ended, as the block's interface asks, and reaches the output at the next rising edge. IOUT and
* IOUTB each drive rload in parallel with cload to ground.
*
* Codes in force from each rising CLK edge (edge 0 is the start of the run):
*   edge   0    1    2    3    4    5    6    7    8    9
*   code  64  192  192   64   64   63  191  191   63   63
* Edges 1 and 3 are the half-scale steps of the specification. Edges 6 and 8 move every binary bit as
* well, so that a kick on the series links of the binary sources shows. Edge 5 only leads from one pair
* to the other and is not measured. Each measured code is held for the next period too, so the whole
* period after the step, its falling CLK edge included, is judged with no data change in it. D0 to D5
* change together, once, and D6 and D7 have sources of their own.
*
* Before the transient, an operating point at each code gives the value that IOUT settles to, with the
* same tolerances as the transient, and settling_dc.txt lists them by edge. checkercell.measure.settling
* takes each step from the 50 percent point of its rising CLK edge to the last time IOUT is outside the
* band of 0.5 LSB around the new value, up to the 50 percent point of the next rising CLK edge. The LSB
* of a step is its own change of the settled value over 128 codes.
* A band of 0.5 LSB is 0.4 percent of a 128 LSB step, so the tolerance is tighter than ngspice's default.
.options reltol=1e-5
.param rate={fsample}
.param period={1 / rate} edge=1n
.param change1={period / 2 + edge} change3={change1 + 2 * period} change5={change3 + 2 * period}
.param change6={change5 + period} change8={change6 + 2 * period}
.csparam high={vdd}
.csparam tstop={9 * period + 2 * edge}

vdd vdd 0 {vdd}
iref iref 0 80n
vclk clk 0 pulse({vdd} 0 {period / 2} {edge} {edge} {period / 2 - edge} {period})
vlow low 0 dc 0 pwl(0 0 {change5} 0 {change5 + edge} {vdd})
vb6 b6 0 dc 0 pwl(0 {vdd} {change5} {vdd} {change5 + edge} 0)
vb7 b7 0 dc 0 pwl(0 0 {change1} 0 {change1 + edge} {vdd} {change3} {vdd} {change3 + edge} 0
+ {change6} 0 {change6 + edge} {vdd} {change8} {vdd} {change8 + edge} 0)
xdut vdd 0 iref clk low low low low low low b6 b7 iout ioutb trimdac8
rout iout 0 {rload}
cout iout 0 {cload}
routb ioutb 0 {rload}
coutb ioutb 0 {cload}

.control
set wr_singlescale
set wr_vecnames
* code 64
alter vlow dc = 0
alter vb6 dc = $&high
alter vb7 dc = 0
op
let settled = v(iout)
set at64 = "$&settled"
* code 192
alter vb7 dc = $&high
op
let settled = v(iout)
set at192 = "$&settled"
* code 191
alter vlow dc = $&high
alter vb6 dc = 0
op
let settled = v(iout)
set at191 = "$&settled"
* code 63
alter vb7 dc = 0
op
let settled = v(iout)
set at63 = "$&settled"
echo "edge code iout" > settling_dc.txt
echo "0 64 $at64" >> settling_dc.txt
echo "1 192 $at192" >> settling_dc.txt
echo "2 192 $at192" >> settling_dc.txt
echo "3 64 $at64" >> settling_dc.txt
echo "4 64 $at64" >> settling_dc.txt
echo "5 63 $at63" >> settling_dc.txt
echo "6 191 $at191" >> settling_dc.txt
echo "7 191 $at191" >> settling_dc.txt
echo "8 63 $at63" >> settling_dc.txt
echo "9 63 $at63" >> settling_dc.txt
tran 1n $&tstop
wrdata settling.txt v(clk) v(iout)
.endc
.end
