# ------------------------------------------------------------------------------
# plant_known_slow.toml   known-answer slow plant for the model's unit tests
# ------------------------------------------------------------------------------
# Not the logic bench's plant (make plants generates those): the hand-set presets of
# 2026-12-20, kept as known answers for tests/test_logic_model.py, the pump as a straight
# line of their charge-against-phase gain. Approximate plant presets from these runs (schematic, 2026-12-20), not a fit:
#  ring: scaled, not rerun: the seven-bit ring at slow (ilfd bench, schematic, trim offset
#        9 %): code 44, lock 1.825-2.2625 GHz; free-run taken as that trim's aim, 2.0 GHz / 3
#        x 1.09 = 726.7 MHz; lock edges over 3 x that. The 11 % rerun is not in. Tail and
#        exponent as tt.
#  oscillator: vco bench rows in CI at slow (fout_low 572.7 MHz, fout_high 706.6 MHz, x 3);
#        K_vco the tt spread scaled by the loop bench's lock-point K (59.5 against 66.5 MHz/V);
#        window 0.45 V to vdd - 0.45 V, v_mid at vdd / 2.
#  loop: C2 the varactors' port at lock (loop bench, 1.32 pF) + 0.2 pF; else as tt.
#  timing: fb 0.62 ns after the ring edge (qbuf 424 ps at slow, div5 taken as 0.2 ns).

[reference]
f_ref = 133.333e6
n_ilfd = 3
n_div5 = 5

[ring]
ring_f_at = 726.7e6
ring_code_at = 44
ring_units = 16.0
ring_exponent = 0.75
ring_speed = 1.0
lock_low = 0.8372
lock_high = 1.0378
injection = 1.0

[oscillator]
vco_f_top = 2095.5e6
band_step = 0.03061
kvco_top = 59.9e6
kvco_bottom = 41.2e6
v_mid = 0.855
v_low = 0.45
v_high = 1.26
vco_alive = true

[loop]
icp = 0.00026
pump_gain = 1.0
pump_dt = [-1500e-12, -800e-12, -300e-12, -100e-12, -40e-12, 0e-12, 40e-12, 100e-12, 300e-12, 800e-12, 1500e-12]
pump_q = [-3.9000000000000005e-13, -2.0800000000000002e-13, -7.800000000000001e-14, -2.6000000000000003e-14, -1.0400000000000002e-14, 0.0, 1.0400000000000002e-14, 2.6000000000000003e-14, 7.800000000000001e-14, 2.0800000000000002e-13, 3.9000000000000005e-13]
r1 = 17.0e3
c1 = 60e-12
c2 = 1.52e-12
lks_window = 0.5e-9
fb_delay = 0.62e-9
