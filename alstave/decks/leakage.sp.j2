echo "ALSTAVE begin {{ record.key }}"
{% for pin, level in record.sides %}
alter @v{{ pin }}[pwl] = [ 0 {{ level|si }} 1n {{ level|si }} 2n {{ level|si }} ]
{% endfor %}
{% for node, level in record.holds | default([]) %}
alter @v{{ node }}[pwl] = [ 0 {{ level|si }} 1n {{ level|si }} 2n {{ level|si }} ]
{% endfor %}
op
let supply_power = -v(vpwr) * i(vvpwr){% for pin, level in record.sides %} - v({{ pin }}) * i(v{{ pin }}){% endfor %}

echo "ALSTAVE value supply_power=$&supply_power"
echo "ALSTAVE end {{ record.key }}"
destroy all

