Crossing point of the switch gates of current_cell against the gate limit of its switch pair
* The cell is clocked at 1 MHz and its data toggles on the falling CLK edge, so the latch passes a
* new bit at every other rising edge and the pair switches once each way. A second source and pair,
* both gates on one swept source, give the highest gate voltage that still passes 99 percent.
* checkercell.measure.crossing reads the two files written here and prints the figures.

vdd vdd 0 {vdd}
.csparam supply={vdd}
iref iref 0 80n
xbias vdd 0 iref vbc bias_mirror

* CLOCKED CELL
vclk clk 0 pulse(0 {vdd} 250n 2n 2n 498n 1u)
vdin din 0 pulse(0 {vdd} 752n 2n 2n 998n 2u)
xdut vdd 0 iref vbc clk din iout ioutb current_cell
vout iout 0 0
voutb ioutb 0 0

* PAIR WITH BOTH GATES TIED
xsource vdd 0 iref vbc dlimit unit_source
xpair vdd 0 dlimit gate gate olimit olimit switch_pair
vgate gate 0 0
volimit olimit 0 0

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 2.6u 1u
wrdata crossing_tran.txt v(xdut.sw) v(xdut.swb)
dc vgate 0 $&supply 1m
wrdata crossing_dc.txt i(volimit)
.endc
.end
