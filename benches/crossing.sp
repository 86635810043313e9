Crossing point of the switch gates of current_cell against the gate limit of its switch pair
* The cell is clocked with a 200 ns period, shorter than the block's 1 us so that the 50 ps steps,
* which hold the crossing voltage within about 2 mV, stay few. Its data toggles on the falling CLK
* edge, so the latch passes a new bit at every other rising edge and the pair switches once each
* way. A second source and pair, both gates on one swept source, give the highest gate voltage
* that still passes 99 percent.
* checkercell.measure.crossing reads the two files written here and prints the figures.

vdd vdd 0 {vdd}
.csparam supply={vdd}
iref iref 0 80n
xbias vdd 0 iref vbc bias_mirror

* CLOCKED CELL
vclk clk 0 pulse(0 {vdd} 50n 2n 2n 98n 200n)
vdin din 0 pulse(0 {vdd} 152n 2n 2n 198n 400n)
xdut vdd 0 iref vbc clk din iout ioutb current_cell
vout iout 0 0
voutb ioutb 0 0

* PAIR WITH BOTH GATES TIED
xsource vdd 0 iref vbc dlimit unit_source
xpair vdd 0 dlimit gate gate olimit olimit switch_pair
vgate gate 0 0
volimit olimit 0 0

.control
* 5 mV steps: each sweep point is slow under the kit's hsa compatibility mode, and the measurement
* interpolates between points.
set wr_singlescale
set wr_vecnames
tran 0.05n 520n 200n
wrdata crossing_tran.txt v(xdut.sw) v(xdut.swb)
dc vgate 0 $&supply 5m
wrdata crossing_dc.txt i(volimit)
.endc
.end
