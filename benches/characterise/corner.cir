Cascoded unit sources of {{ kit }} at corner {{ corner }}
.temp {{ temp }}
* The drift and mismatch figures are near 0.1 percent, the size of ngspice's default reltol, so it is tightened.
.option reltol=1e-6
{% for option in options %}
.option {{ option }}
{% endfor %}
.lib {{ library }} {{ section }}
{% for cell in cells %}
.include {{ cell }}.spice
{% endfor %}
.include cascode_bias.spice
.param vsupply={{ vdd }} iref={{ iref }}

* BIAS, AS IN THE BIAS MIRROR
vdd vdd 0 {vsupply}
iref vbp 0 {iref}
xreference vdd 0 vbp vbc vbp unit_source
ibias vbc 0 {iref / {{ copy_stacks }}}
xbias vdd 0 vbc cascode_bias

* SOURCES UNDER TEST
* vshift moves the unary gate for gm/Id, and is 0 V everywhere else.
vshift vbp gate 0
xsource8 vdd 0 gate vbc d8 unit_source
vd8 d8 0 0
xsource4 vdd 0 vbp vbc d4 unit_source_4
vd4 d4 0 0
xsource2 vdd 0 vbp vbc d2 unit_source_2
vd2 d2 0 0
xsource1 vdd 0 vbp vbc d1 unit_source_1
vd1 d1 0 0

* SQUARE-LAW COPY
* The cascode gate is at VSS, so the stack stays saturated up to several times its current.
vsquare vdd gsquare 0
xsquare vdd 0 gsquare 0 dsquare unit_source
vdsquare dsquare 0 0

.control
op
let reference_vsg = {{ vdd }} - v(vbp)
let bias_vsg = {{ vdd }} - v(vbc)
let stack_vsd = {{ vdd }} - v(xsource8.{{ stack_bottom_node }})
let top_vgs = @{{ probe('xsource8', top) }}[vgs]
let top_vth = @{{ probe('xsource8', top) }}[vth]
let top_vdsat = @{{ probe('xsource8', top) }}[{{ vdsat }}]
let bottom_vgs = @{{ probe('xsource8', bottom) }}[vgs]
let bottom_vth = @{{ probe('xsource8', bottom) }}[vth]
let bottom_vdsat = @{{ probe('xsource8', bottom) }}[{{ vdsat }}]
let cascode_vds = @{{ probe('xsource8', 'xmcas') }}[vds]
let cascode_vdsat = @{{ probe('xsource8', 'xmcas') }}[{{ vdsat }}]
print reference_vsg bias_vsg stack_vsd
print top_vgs top_vth top_vdsat bottom_vgs bottom_vth bottom_vdsat
print cascode_vds cascode_vdsat

* every weight, current and threshold of the segment nearest VDD
{% for weight in weights %}
let current_{{ weight }} = vd{{ weight }}#branch
let vth_{{ weight }} = @{{ probe('xsource' ~ weight, top) }}[vth]
print current_{{ weight }} vth_{{ weight }}
{% endfor %}

* gm/Id of the unary source, central difference over 2 mV of gate
dc vshift -1m 1m 1m
let gm_over_id = ln(vd8#branch[2] / vd8#branch[0]) / 2m
print gm_over_id

* compliance, the highest drain voltage that keeps 99.9 percent of the current at 0 V
dc vd8 0 {{ vdd }} 1m
let threshold = {{ compliance_fraction }} * vd8#branch[0]
meas dc compliance when vd8#branch=$&threshold fall=1
let current_zero = vd8#branch[0]
meas dc current_top find vd8#branch at={{ vout_max }}
print compliance current_zero current_top

* the current at the top of the output range again, from an operating point of its own
alter vd8 dc = {{ vout_max }}
op
let current_top_op = vd8#branch
print current_top_op
alter vd8 dc = 0

* square law, the gate voltages at one and four times the unit current
dc vsquare 0 {{ vdd }} 1m
meas dc square_vsg_1x when vdsquare#branch={{ iref }} rise=1
meas dc square_vsg_4x when vdsquare#branch={{ 4 * iref }} rise=1
print square_vsg_1x square_vsg_4x
.endc
.end
