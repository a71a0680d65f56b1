echo "ALSTAVE begin {{ record.key }}"
{% for pin, level in record.sides %}
alter @v{{ pin }}[pwl] = [ 0 {{ level|si }} 1n {{ level|si }} 2n {{ level|si }} ]
{% endfor %}
alter @v{{ record.pin }}[pwl] = [ {% for time, level in record.wave %}{{ time|si }} {{ level|si }} {% endfor %}]
alter cload_{{ record.output }} = {{ record.load|si }}
tran {{ record.step|si }} {{ record.stop|si }} 0 {{ record.step|si }}
let outend = v({{ record.output }})[length(time)-1]
meas tran input_charge integ i(v{{ record.pin }}) from={{ record.delay_start|si }} to={{ record.charge_end|si }}
echo "ALSTAVE value outend=$&outend input_charge=$&input_charge"
echo "ALSTAVE end {{ record.key }}"
destroy all

