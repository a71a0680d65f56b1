echo "ALSTAVE begin {{ record.key }}"
{% for pin, level in record.sides %}
alter @v{{ pin }}[pwl] = [ 0 {{ level|si }} 1n {{ level|si }} 2n {{ level|si }} ]
{% endfor %}
alter @v{{ record.pin }}[pwl] = [ {% for time, level in record.wave %}{{ time|si }} {{ level|si }} {% endfor %}]
alter cload_{{ record.output }} = {{ record.load|si }}
tran {{ record.step|si }} {{ record.stop|si }} 0 {{ record.step|si }}
let outstart = v({{ record.output }})[0]
let outend = v({{ record.output }})[length(time)-1]
echo "ALSTAVE value outstart=$&outstart outend=$&outend"
meas tran delay trig v({{ record.pin }}) val={{ record.middle|si }} {{ record.input_edge }}=1 targ v({{ record.output }}) val={{ record.middle|si }} {{ record.output_edge }}=1
meas tran slew_start when v({{ record.output }})={{ record.slew_from|si }} {{ record.output_edge }}=1
meas tran slew_end when v({{ record.output }})={{ record.slew_to|si }} {{ record.output_edge }}=1
{% include "power.sp.j2" %}
echo "ALSTAVE value delay=$&delay slew_start=$&slew_start slew_end=$&slew_end"
echo "ALSTAVE end {{ record.key }}"
destroy all

