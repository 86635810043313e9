Leakage of minimum inverters on {{ kit }}, {{ process }} at {{ vdd }} V and {{ temp }} C
.temp {{ temp }}
.option reltol=1e-6
{% for option in options %}
.option {{ option }}
{% endfor %}
.lib {{ library }} {{ section }}
{% for length in lengths %}
.include {{ length.cell }}.spice
.include {{ length.cell }}_nmos.spice
.include {{ length.cell }}_pmos.spice
{% endfor %}
.param vsupply={{ vdd }}

{% for length in lengths %}
* L {{ length.um }} UM, INPUT LOW AND INPUT HIGH, EACH ON ITS OWN SUPPLY
vlow{{ length.tag }} vlow{{ length.tag }} 0 {vsupply}
xlow{{ length.tag }} vlow{{ length.tag }} 0 0 outlow{{ length.tag }} {{ length.cell }}
vhigh{{ length.tag }} vhigh{{ length.tag }} 0 {vsupply}
xhigh{{ length.tag }} vhigh{{ length.tag }} 0 vhigh{{ length.tag }} outhigh{{ length.tag }} {{ length.cell }}

* THE SAME DEVICES OFF ON THEIR OWN
vnoff{{ length.tag }} vnoff{{ length.tag }} 0 {vsupply}
xnoff{{ length.tag }} vnoff{{ length.tag }} 0 0 0 {{ length.cell }}_nmos
vpoff{{ length.tag }} vpoff{{ length.tag }} 0 {vsupply}
xpoff{{ length.tag }} 0 vpoff{{ length.tag }} vpoff{{ length.tag }} vpoff{{ length.tag }} {{ length.cell }}_pmos

{% endfor %}
.control
op
{% for length in lengths %}
let leak_low_{{ length.tag }} = -i(vlow{{ length.tag }})
let leak_high_{{ length.tag }} = -i(vhigh{{ length.tag }})
let off_nmos_{{ length.tag }} = -i(vnoff{{ length.tag }})
let off_pmos_{{ length.tag }} = -i(vpoff{{ length.tag }})
print leak_low_{{ length.tag }} leak_high_{{ length.tag }} off_nmos_{{ length.tag }} off_pmos_{{ length.tag }}
{% endfor %}
.endc
.end
