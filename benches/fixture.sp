* FILTER
xdut iip iin iqp iqn oip oin oqp oqn trim3 trim2 trim1 trim0 vdd vss bitimage_filter
vground vss 0 0

* MIXER SOURCE
* imix is the mixer's DC output current, delivered net into each pin. Its 200 kohm output resistance
* returns to the pins' mean DC level, low-passed at 160 kHz, so that it carries no DC and is an AC ground
* over the band. The current follows the supply as the mixer's own would in a power-up, and falls off
* within 50 mV of vdd, where the mixer's PMOS output leaves saturation. Nothing here is noisy, so .noise
* gives the filter's own noise.
.param imix = 20u
bpin_mean pin_mean 0 v = (v(iip) + v(iin) + v(iqp) + v(iqn))/4
rpin_filter pin_mean pin_filtered 1meg noisy=0
cpin_filter pin_filtered 0 1p
breturn mixer_return 0 v = v(pin_filtered)
bfeed_ip 0 iip i = {imix}*v(vdd)/{vdd}*tanh(max(v(vdd) - v(iip), 0)/0.05)
bfeed_in 0 iin i = {imix}*v(vdd)/{vdd}*tanh(max(v(vdd) - v(iin), 0)/0.05)
bfeed_qp 0 iqp i = {imix}*v(vdd)/{vdd}*tanh(max(v(vdd) - v(iqp), 0)/0.05)
bfeed_qn 0 iqn i = {imix}*v(vdd)/{vdd}*tanh(max(v(vdd) - v(iqn), 0)/0.05)
rsource_ip iip mixer_return 200k noisy=0
rsource_in iin mixer_return 200k noisy=0
rsource_qp iqp mixer_return 200k noisy=0
rsource_qn iqn mixer_return 200k noisy=0
csource_ip iip 0 0.5p
csource_in iin 0 0.5p
csource_qp iqp 0 0.5p
csource_qn iqn 0 0.5p

* OUTPUT LOADS
cload_ip oip 0 1p
cload_in oin 0 1p
cload_qp oqp 0 1p
cload_qn oqn 0 1p
