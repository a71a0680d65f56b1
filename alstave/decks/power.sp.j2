meas tran supply_charge integ i(vvpwr) from={{ record.delay_start|si }} to={{ record.stop|si }}
meas tran input_charge integ i(v{{ record.pin }}) from={{ record.delay_start|si }} to={{ record.stop|si }}
echo "ALSTAVE value supply_charge=$&supply_charge input_charge=$&input_charge"
