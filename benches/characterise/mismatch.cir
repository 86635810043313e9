Mismatch of {{ copies | length }} copies of {{ cell }} on {{ kit }}, seed {{ seed }}
.option seed={{ seed }}
.temp {{ temp }}
* The drift and mismatch figures are near 0.1 percent, the size of ngspice's default reltol, so it is tightened.
.option reltol=1e-6
{% for option in options %}
.option {{ option }}
{% endfor %}
.lib {{ library }} {{ section }}
.include unit_source.spice
{% if cell != 'unit_source' %}
.include {{ cell }}.spice
{% endif %}
.include cascode_bias.spice
.param vsupply={{ vdd }} iref={{ iref }}

* BIAS, AS IN THE BIAS MIRROR
vdd vdd 0 {vsupply}
iref vbp 0 {iref}
xreference vdd 0 vbp vbc vbp unit_source
ibias vbc 0 {iref / {{ copy_stacks }}}
xbias vdd 0 vbc cascode_bias

* COPIES, PAIRED IN ORDER
{% for copy in copies %}
x{{ copy }} vdd 0 vbp vbc d{{ copy }} {{ cell }}
vd{{ copy }} d{{ copy }} 0 0
{% endfor %}

.control
op
{% for copy in copies %}
print i(vd{{ copy }})
{% endfor %}
.endc
.end
