Crossing point of the switch gates of the 1-, 2- and 4-LSB cells against the gate limits of their pairs
* lsb_cell steers three binary sources placed here as they are in the matrix. All three data bits
* toggle together on the falling CLK edge, with a 200 ns CLK period as in the crossing bench. A second source of each weight and a pair with both gates
* on one swept source give each cell's limit. checkercell.measure.crossing prints every weight and
* the worst of them.

vdd vdd 0 {vdd}
.csparam supply={vdd}
iref iref 0 80n
xbias vdd 0 iref vbc bias_mirror

* CLOCKED CELLS
vclk clk 0 pulse(0 {vdd} 50n 2n 2n 98n 200n)
vdin din 0 pulse(0 {vdd} 152n 2n 2n 198n 400n)
xsource1 vdd 0 iref vbc d1 unit_source_1
xsource2 vdd 0 iref vbc d2 unit_source_2
xsource4 vdd 0 iref vbc d4 unit_source_4
xdut vdd 0 clk din din din d1 d2 d4 iout ioutb lsb_cell
vout iout 0 0
voutb ioutb 0 0

* PAIRS WITH BOTH GATES TIED
vgate gate 0 0
xlimitsource1 vdd 0 iref vbc dlimit1 unit_source_1
xlimitpair1 vdd 0 dlimit1 gate gate olimit1 olimit1 switch_pair
volimit1 olimit1 0 0
xlimitsource2 vdd 0 iref vbc dlimit2 unit_source_2
xlimitpair2 vdd 0 dlimit2 gate gate olimit2 olimit2 switch_pair
volimit2 olimit2 0 0
xlimitsource4 vdd 0 iref vbc dlimit4 unit_source_4
xlimitpair4 vdd 0 dlimit4 gate gate olimit4 olimit4 switch_pair
volimit4 olimit4 0 0

.control
* 5 mV steps: each sweep point is slow under the kit's hsa compatibility mode, and the measurement
* interpolates between points.
set wr_singlescale
set wr_vecnames
tran 0.05n 520n 200n
wrdata crossing_tran_1.txt v(xdut.sw1) v(xdut.swb1)
wrdata crossing_tran_2.txt v(xdut.sw2) v(xdut.swb2)
wrdata crossing_tran_4.txt v(xdut.sw4) v(xdut.swb4)
dc vgate 0 $&supply 5m
wrdata crossing_dc_1.txt i(volimit1)
wrdata crossing_dc_2.txt i(volimit2)
wrdata crossing_dc_4.txt i(volimit4)
.endc
.end
