* alstave dlinv sizing chain with a dynlatch_1 on every tap, {{ stages }} stages, process {{ process }}
{% for line in models %}
{{ line }}
{% endfor %}
.include {{ sampler }}
* ngspice's default gmin of 1e-12 S across each junction leaks more than an off nfet
.option gmin=1e-15

.param supply={{ corners[0].vdd | si }}

* STAGE UNDER SIZING
* contacted diffusions 0.29 um long on both sides, as in the cell netlists
.subckt sizing_stage A VGND VNB VPB VPWR Y wn=0.42 wp=0.84
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VPWR VPB {{ pfet }} w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

VPWR vpwr 0 {supply}
VIN in 0 pwl(0 0 {{ edge_start | si }}n 0 {{ (edge_start + ramp) | si }}n {supply})

* TRIP POINT
* a transparent sampler of its own, swept in DC
VTRIP trip_d 0 0
XTRIP {{ sampler_nodes('trip_d', 'trip_q') }} {{ sampler_cell }}

{% for chain in chains %}
* CHAIN {{ chain.key }}
{% for stage in range(1, stages + 1) %}
X{{ chain.key }}_{{ stage }} {{ "in" if stage == 1 else chain.key ~ "_" ~ (stage - 1) }} 0 0 vpwr vpwr {{ chain.key }}_{{ stage }} sizing_stage wn={{ chain.wn | si }} wp={{ chain.wp | si }}
XS{{ chain.key }}_{{ stage }} {{ sampler_nodes(chain.key ~ '_' ~ stage, chain.key ~ '_q' ~ stage) }} {{ sampler_cell }}
{% endfor %}

{% endfor %}
.control
{% for corner in corners %}
{% set corner_index = loop.index %}
* {{ corner.name }}
alterparam supply={{ corner.vdd | si }}
reset
option temp={{ corner.temp | si }}
echo "ALSTAVE begin trip.{{ corner.name }}"
dc vtrip 0 {{ corner.vdd | si }} {{ (corner.vdd / 2000) | si }}
meas dc trip_{{ corner_index }} when v(trip_q)={{ (corner.vdd / 2) | si }} fall=1
set trip = $&trip_{{ corner_index }}
echo "ALSTAVE value trip=$trip"
echo "ALSTAVE end trip.{{ corner.name }}"
destroy all
echo "ALSTAVE begin tran.{{ corner.name }}"
tran {{ step | si }}n {{ stop | si }}n 0 {{ step | si }}n
echo "ALSTAVE end tran.{{ corner.name }}"
{% for chain in chains %}
{% set name = chain.key ~ "_" ~ corner_index %}
echo "ALSTAVE begin {{ chain.key }}.{{ corner.name }}"
{% for tap in taps %}
* odd taps fall and even taps rise after the rising input edge
meas tran tap{{ tap }}_{{ name }} when v({{ chain.key }}_{{ tap }})=$trip {{ "fall" if tap % 2 else "rise" }}=1
meas tran store{{ tap }}_{{ name }} when v(xs{{ chain.key }}_{{ tap }}.store)=$trip {{ "fall" if tap % 2 else "rise" }}=1
meas tran mid{{ tap }}_{{ name }} when v({{ chain.key }}_{{ tap }})={{ (corner.vdd / 2) | si }} {{ "fall" if tap % 2 else "rise" }}=1
{% endfor %}
echo "ALSTAVE value{% for tap in taps %} tap{{ tap }}=$&tap{{ tap }}_{{ name }} store{{ tap }}=$&store{{ tap }}_{{ name }} mid{{ tap }}=$&mid{{ tap }}_{{ name }}{% endfor %}"
echo "ALSTAVE end {{ chain.key }}.{{ corner.name }}"
{% endfor %}
destroy all
{% endfor %}
.endc
.end
