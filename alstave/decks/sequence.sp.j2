echo "ALSTAVE begin {{ record.key }}"
{% for pin, points in record.waves %}
alter @v{{ pin }}[pwl] = [ {% for time, level in points %}{{ time|si }} {{ level|si }} {% endfor %}]
{% endfor %}
alter cload_{{ record.output }} = {{ record.load|si }}
tran {{ record.step|si }} {{ record.stop|si }} 0 {{ record.max_step|default(record.step)|si }}
let outend = v({{ record.output }})[length(time)-1]
echo "ALSTAVE value outend=$&outend"
{% if record.leak is defined %}
* a held state's supply power is averaged once it has settled, because single points of the
* current still carry the integration's ringing
let drawn = -v(vpwr) * i(vvpwr){% for pin in record.leak %} - v({{ pin }}) * i(v{{ pin }}){% endfor %}

meas tran supply_power avg drawn from={{ record.leak_from|si }} to={{ record.stop|si }}
echo "ALSTAVE value supply_power=$&supply_power"
{% endif %}
{% if record.window %}
meas tran low min v({{ record.output }}) from={{ record.window[0]|si }} to={{ record.window[1]|si }}
meas tran high max v({{ record.output }}) from={{ record.window[0]|si }} to={{ record.window[1]|si }}
echo "ALSTAVE value low=$&low high=$&high"
{% endif %}
{% if record.begin is not none %}
meas tran outstart find v({{ record.output }}) at={{ record.begin|si }}
meas tran supply_charge integ i(vvpwr) from={{ record.begin|si }} to={{ record.stop|si }}
meas tran input_charge integ i(v{{ record.pin }}) from={{ record.begin|si }} to={{ record.stop|si }}
echo "ALSTAVE value outstart=$&outstart supply_charge=$&supply_charge input_charge=$&input_charge"
{% endif %}
{% if record.edge %}
* a capture that fails never crosses; the missing delay is then read as a failed trial
meas tran delay trig v({{ record.pin }}) val={{ record.middle|si }} td={{ record.edge.after|si }} {{ record.input_edge }}=1 targ v({{ record.output }}) val={{ record.middle|si }} td={{ record.edge.after|si }} {{ record.output_edge }}=1
{% if record.edge.slew %}
meas tran slew_start when v({{ record.output }})={{ record.slew_from|si }} td={{ record.edge.after|si }} {{ record.output_edge }}=1
meas tran slew_end when v({{ record.output }})={{ record.slew_to|si }} td={{ record.edge.after|si }} {{ record.output_edge }}=1
echo "ALSTAVE value slew_start=$&slew_start slew_end=$&slew_end"
{% endif %}
echo "ALSTAVE value delay=$&delay"
{% endif %}
echo "ALSTAVE end {{ record.key }}"
destroy all

