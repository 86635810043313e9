Capacitance that trimdac8 puts on IOUT and IOUTB
* Code 255 with CLK held high, so every cell is steered to IOUT. Both outputs sit at 0.1 V, inside the
* output range, and carry a small AC voltage: IOUT alone, IOUTB alone, and both in opposite phase as
* in a code step, where the coupling between the two outputs counts twice. Each capacitance is the
* imaginary part of the admittance at 1 MHz, well below the corner of node D behind an on switch, so
* it holds the wiring, the switch junctions and whatever the on cells add through their switches.
.param freq=1meg
.csparam omega={2 * 3.14159265358979 * freq}

vdd vdd 0 {vdd}
iref iref 0 80n
vclk clk 0 {vdd}
xdut vdd 0 iref clk vdd vdd vdd vdd vdd vdd vdd vdd iout ioutb trimdac8
vout iout 0 dc 0.1 ac 1
voutb ioutb 0 dc 0.1 ac 0

.control
ac lin 1 1meg 1meg
let alone = -imag(i(vout)) / omega * 1e15
set iout_alone = "$&alone"
alter vout ac = 0
alter voutb ac = 1
ac lin 1 1meg 1meg
let alone = -imag(i(voutb)) / omega * 1e15
set ioutb_alone = "$&alone"
alter vout ac = 1
alter voutb acphase = 180
ac lin 1 1meg 1meg
let opposed = -imag(i(vout)) / omega * 1e15
echo "iout_ff = $iout_alone"
echo "ioutb_ff = $ioutb_alone"
echo "iout_step_ff = $&opposed"
.endc
.end
