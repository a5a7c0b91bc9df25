* Sensor model: baseline resistor, gas conductance (share of the baseline's, node gas) and shunt
vsense sns_top sns_a 0
rsensor sns_a sns_bot {rbase}
csensor sns_a sns_bot 20p
bgas sns_a sns_bot i=v(sns_a,sns_bot)*v(gas)/{rbase}
