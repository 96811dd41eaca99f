# Flat-top trim sweep

The sixteen tables trim_0.txt to trim_15.txt are the trim deck's output at ss, 1.98 V, -40 C with res and cap high, copied unchanged from the run folder of

    signoff sim crossings/crossings.toml ac --corner ss_cold_high_vdd_rc_high --samples 0 --out build/crossings/flat_top

on revision 9043a4c. That run stopped with "the fitted top is not concave" before the peak search was changed.
