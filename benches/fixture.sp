* FILTER
xdut iip iin iqp iqn oip oin oqp oqn trim3 trim2 trim1 trim0 vdd vss bitimage_filter
vground vss 0 0

* TRIM CODE
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8)}
vtrim0 trim0 0 {vdd*bit0}
vtrim1 trim1 0 {vdd*bit1}
vtrim2 trim2 0 {vdd*bit2}
vtrim3 trim3 0 {vdd*bit3}

* MIXER SOURCE IMPEDANCE AND DC
* The mixer's folded current (20 uA) enters each pin through its own 200 kohm and 0.5 pF to ground.
* It follows the supply, as the mixer's own would in a power-up, and falls off within 50 mV of vdd,
* where the mixer's PMOS output leaves saturation.
* The 200 kohm is noiseless, so .noise gives the filter's own input-referred noise.
bfeed_ip 0 iip i = 20u*v(vdd)/{vdd}*tanh(max(v(vdd) - v(iip), 0)/0.05)
bfeed_in 0 iin i = 20u*v(vdd)/{vdd}*tanh(max(v(vdd) - v(iin), 0)/0.05)
bfeed_qp 0 iqp i = 20u*v(vdd)/{vdd}*tanh(max(v(vdd) - v(iqp), 0)/0.05)
bfeed_qn 0 iqn i = 20u*v(vdd)/{vdd}*tanh(max(v(vdd) - v(iqn), 0)/0.05)
rsource_ip iip 0 200k noisy=0
rsource_in iin 0 200k noisy=0
rsource_qp iqp 0 200k noisy=0
rsource_qn iqn 0 200k noisy=0
csource_ip iip 0 0.5p
csource_in iin 0 0.5p
csource_qp iqp 0 0.5p
csource_qn iqn 0 0.5p

* OUTPUT LOADS
cload_ip oip 0 1p
cload_in oin 0 1p
cload_qp oqp 0 1p
cload_qn oqn 0 1p
