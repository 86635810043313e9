Movement of the held output of trimdac8 while CLK is low and the next code arrives
* CLK runs at 1 MS/s and is high for the first half of each period. The code changes when a falling CLK
* edge has ended, as the block's interface asks, and reaches the output at the next rising edge. IOUT and
* IOUTB each drive 100 kOhm in parallel with 0.5 pF to ground, the rate and load of the settling row, which
* the deck sets itself because no row reads it.
*
* Codes in force from each rising CLK edge (edge 0 is the start of the run):
*   edge   0    1    2    3    4    5    6    7    8    9   10   11
*   code   0  255    0   64  192   64   63  191   63  127  128  127
* Every change moves the decoder's inputs: all eight bits (0 and 255, 127 and 128), the half-scale steps
* and the steps that move every binary bit as well. D0 to D5 change together.
*
* Before the transient, an operating point at each code gives the value that IOUT settles to, with the
* same tolerances as the transient, and hold_dc.txt lists them by edge. checkercell.measure.hold takes,
* for each change, the largest distance of IOUT from the settled value of the code still held, from the
* 50 percent point of the falling CLK edge to that of the rising edge that brings the new code.
.options reltol=1e-5
.param rate=1meg rload=100k cload=0.5p
.param period={1 / rate} edge=1n
.param change1={period / 2 + edge} change2={change1 + period} change3={change2 + period}
.param change4={change3 + period} change5={change4 + period} change6={change5 + period}
.param change7={change6 + period} change8={change7 + period} change9={change8 + period}
.param change10={change9 + period} change11={change10 + period}
.csparam high={vdd}
.csparam tstop={11 * period + 2 * edge}

vdd vdd 0 {vdd}
iref iref 0 80n
vclk clk 0 pulse({vdd} 0 {period / 2} {edge} {edge} {period / 2 - edge} {period})
vlow low 0 dc 0 pwl(0 0 {change1} 0 {change1 + edge} {vdd} {change2} {vdd} {change2 + edge} 0
+ {change6} 0 {change6 + edge} {vdd} {change10} {vdd} {change10 + edge} 0 {change11} 0 {change11 + edge} {vdd})
vb6 b6 0 dc 0 pwl(0 0 {change1} 0 {change1 + edge} {vdd} {change2} {vdd} {change2 + edge} 0
+ {change3} 0 {change3 + edge} {vdd} {change6} {vdd} {change6 + edge} 0 {change9} 0 {change9 + edge} {vdd}
+ {change10} {vdd} {change10 + edge} 0 {change11} 0 {change11 + edge} {vdd})
vb7 b7 0 dc 0 pwl(0 0 {change1} 0 {change1 + edge} {vdd} {change2} {vdd} {change2 + edge} 0
+ {change4} 0 {change4 + edge} {vdd} {change5} {vdd} {change5 + edge} 0 {change7} 0 {change7 + edge} {vdd}
+ {change8} {vdd} {change8 + edge} 0 {change10} 0 {change10 + edge} {vdd} {change11} {vdd} {change11 + edge} 0)
xdut vdd 0 iref clk low low low low low low b6 b7 iout ioutb trimdac8
rout iout 0 {rload}
cout iout 0 {cload}
routb ioutb 0 {rload}
coutb ioutb 0 {cload}

.control
set wr_singlescale
set wr_vecnames
* code 0
alter vlow dc = 0
alter vb6 dc = 0
alter vb7 dc = 0
op
let settled = v(iout)
set at0 = "$&settled"
* code 255
alter vlow dc = $&high
alter vb6 dc = $&high
alter vb7 dc = $&high
op
let settled = v(iout)
set at255 = "$&settled"
* code 191
alter vb6 dc = 0
op
let settled = v(iout)
set at191 = "$&settled"
* code 63
alter vb7 dc = 0
op
let settled = v(iout)
set at63 = "$&settled"
* code 127
alter vb6 dc = $&high
op
let settled = v(iout)
set at127 = "$&settled"
* code 64
alter vlow dc = 0
op
let settled = v(iout)
set at64 = "$&settled"
* code 192
alter vb7 dc = $&high
op
let settled = v(iout)
set at192 = "$&settled"
* code 128
alter vb6 dc = 0
op
let settled = v(iout)
set at128 = "$&settled"
echo "edge code iout" > hold_dc.txt
echo "0 0 $at0" >> hold_dc.txt
echo "1 255 $at255" >> hold_dc.txt
echo "2 0 $at0" >> hold_dc.txt
echo "3 64 $at64" >> hold_dc.txt
echo "4 192 $at192" >> hold_dc.txt
echo "5 64 $at64" >> hold_dc.txt
echo "6 63 $at63" >> hold_dc.txt
echo "7 191 $at191" >> hold_dc.txt
echo "8 63 $at63" >> hold_dc.txt
echo "9 127 $at127" >> hold_dc.txt
echo "10 128 $at128" >> hold_dc.txt
echo "11 127 $at127" >> hold_dc.txt
tran 1n $&tstop
wrdata hold.txt v(clk) v(iout)
.endc
.end
