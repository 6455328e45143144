# ------------------------------------------------------------------------------
# plant_known_fast.toml   known-answer fast plant for the model's unit tests
# ------------------------------------------------------------------------------
# Not the logic bench's plant (make plants generates those): the hand-set presets of
# 2026-12-20, kept as known answers for tests/test_logic_model.py, the pump as a straight
# line of their charge-against-phase gain. Approximate plant presets from these runs (schematic, 2026-12-20), not a fit:
#  ring: scaled, not rerun: the seven-bit ring at fast (ilfd bench, schematic): code 16 at
#        753.6 MHz (code 15 709.6 MHz, design failures note), lock 1.70-2.2125 GHz at 11 %
#        trim offset; lock edges over 3 x 753.6 MHz; tail and exponent as tt.
#  oscillator: vco bench rows in CI at fast (fout_low 639.5 MHz, fout_high 769.3 MHz, x 3);
#        K_vco the tt spread scaled by the loop bench's lock-point K (72.0 against 66.5 MHz/V);
#        window 0.45 V to vdd - 0.45 V, v_mid at vdd / 2.
#  loop: C2 the varactors' port at lock (loop bench, 1.55 pF) + 0.2 pF; else as tt.
#  timing: fb 0.40 ns after the ring edge (qbuf 262 ps at fast, div5 taken as 0.14 ns).

[reference]
f_ref = 133.333e6
n_ilfd = 3
n_div5 = 5

[ring]
ring_f_at = 753.6e6
ring_code_at = 16
ring_units = 16.0
ring_exponent = 0.75
ring_speed = 1.0
lock_low = 0.7519
lock_high = 0.9786
injection = 1.0

[oscillator]
vco_f_top = 2272.0e6
band_step = 0.02447
kvco_top = 72.5e6
kvco_bottom = 49.8e6
v_mid = 0.945
v_low = 0.45
v_high = 1.44
vco_alive = true

[loop]
icp = 0.00026
pump_gain = 1.0
pump_dt = [-1500e-12, -800e-12, -300e-12, -100e-12, -40e-12, 0e-12, 40e-12, 100e-12, 300e-12, 800e-12, 1500e-12]
pump_q = [-3.9000000000000005e-13, -2.0800000000000002e-13, -7.800000000000001e-14, -2.6000000000000003e-14, -1.0400000000000002e-14, 0.0, 1.0400000000000002e-14, 2.6000000000000003e-14, 7.800000000000001e-14, 2.0800000000000002e-13, 3.9000000000000005e-13]
r1 = 17.0e3
c1 = 60e-12
c2 = 1.75e-12
lks_window = 0.5e-9
fb_delay = 0.40e-9
