# pump2's steady and efficiency benches at mos_tt on the schematic, from `manystage sim --bench
# steady,ripple,efficiency --corners mos_tt,mos_ss,mos_ff -j 5` on 2026-12-22 (pump2 datasheet,
# Results), for the comparison with the hand figures in tests/test_pump2.py
vout_v = 9.14045
eff_pct = 76.4695
pin_mw = 2.39061
pout_mw = 1.82809
