* alstave dlinv sizing chain, {{ stages }} stages, process {{ process }}
{% for line in models %}
{{ line }}
{% endfor %}

.param supply={{ corners[0].vdd | si }}

* STAGE UNDER SIZING
.subckt sizing_stage A VGND VNB VPB VPWR Y wn=0.42 wp=0.84
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMP Y A VPWR VPB {{ pfet }} w={wp} l=0.15
.ends

VPWR vpwr 0 {supply}
VIN in 0 pwl(0 0 {{ edge_start | si }}n 0 {{ (edge_start + ramp) | si }}n {supply} {{ edge_back | si }}n {supply} {{ (edge_back + ramp) | si }}n 0)

{% for chain in chains %}
* CHAIN {{ chain.key }}
{% for stage in range(1, stages + 1) %}
X{{ chain.key }}_{{ stage }} {{ "in" if stage == 1 else chain.key ~ "_" ~ (stage - 1) }} 0 0 vpwr vpwr {{ chain.key }}_{{ stage }} sizing_stage wn={{ chain.wn | si }} wp={{ chain.wp | si }}
C{{ chain.key }}_{{ stage }} {{ chain.key }}_{{ stage }} 0 {{ load_pf | si }}p
{% endfor %}

{% endfor %}
.control
{% for corner in corners %}
{% set corner_index = loop.index %}
* {{ corner.name }}
alterparam supply={{ corner.vdd | si }}
reset
option temp={{ corner.temp | si }}
tran {{ step | si }}n {{ stop | si }}n 0 {{ step | si }}n
{% for chain in chains %}
{% set name = chain.key ~ "_" ~ corner_index %}
echo "ALSTAVE begin {{ chain.key }}.{{ corner.name }}"
meas tran rise_{{ name }} trig v({{ chain.key }}_{{ measured - 1 }}) val={{ (corner.vdd / 2) | si }} fall=1 targ v({{ chain.key }}_{{ measured }}) val={{ (corner.vdd / 2) | si }} rise=1
meas tran fall_{{ name }} trig v({{ chain.key }}_{{ measured - 1 }}) val={{ (corner.vdd / 2) | si }} rise=1 targ v({{ chain.key }}_{{ measured }}) val={{ (corner.vdd / 2) | si }} fall=1
echo "ALSTAVE value rise=$&rise_{{ name }} fall=$&fall_{{ name }}"
echo "ALSTAVE end {{ chain.key }}.{{ corner.name }}"
{% endfor %}
{% endfor %}
.endc
.end
