# ------------------------------------------------------------------------------
# plant_known_tt.toml   known-answer tt plant for the model's unit tests
# ------------------------------------------------------------------------------
# Not the logic bench's plant (make plants generates those): the hand-set presets of
# 2026-12-20, kept as known answers for tests/test_logic_model.py, the pump as a straight
# line of their charge-against-phase gain. Approximate plant presets from these runs (schematic, 2026-12-20), not a fit:
#  ring: scaled, not rerun: the seven-bit ring at tt (ilfd bench, schematic,
#        trim offset 11 %): code 29, lock 1.70-2.2875 GHz; free-run taken as the trim's aim,
#        2.0 GHz / 3 x 1.11 = 740 MHz; lock edges over 3 x that. Tail 16 + code units of 5 uA,
#        code 0..127; exponent 0.75 from a free-run deck at slow (716.6 MHz at code 48,
#        838.4 MHz at code 63, six-bit ring).
#  oscillator: vco bench rows in CI (fout_low 606.3 MHz at band 15 and the window's foot,
#        fout_high 739.1 MHz at band 0 and its top, both x 3), K_vco 67 to 46 MHz/V over the
#        bands (block table, 46-67 MHz/V at tt), bands spaced as a MIM bank on a fixed tank.
#  loop: I_cp 200 uA, charge-against-phase 1.3 x I_cp (pump bench, 0.25-0.28 fC/ps),
#        R1 17 kOhm, C1 60 pF, C2 the varactors' port at lock (loop bench, 2.07 pF) + 0.2 pF.
#  timing: fb 0.51 ns after the ring edge (qbuf 336 ps + div5 176 ps, bufdiv bench).

[reference]
f_ref = 133.333e6
n_ilfd = 3
n_div5 = 5

[ring]
ring_f_at = 740.0e6
ring_code_at = 29
ring_units = 16.0
ring_exponent = 0.75
ring_speed = 1.0
lock_low = 0.7658
lock_high = 1.0304
injection = 1.0

[oscillator]
vco_f_top = 2187.2e6
band_step = 0.02757
kvco_top = 67.0e6
kvco_bottom = 46.0e6
v_mid = 0.90
v_low = 0.45
v_high = 1.35
vco_alive = true

[loop]
icp = 0.00026
pump_gain = 1.0
pump_dt = [-1500e-12, -800e-12, -300e-12, -100e-12, -40e-12, 0e-12, 40e-12, 100e-12, 300e-12, 800e-12, 1500e-12]
pump_q = [-3.9000000000000005e-13, -2.0800000000000002e-13, -7.800000000000001e-14, -2.6000000000000003e-14, -1.0400000000000002e-14, 0.0, 1.0400000000000002e-14, 2.6000000000000003e-14, 7.800000000000001e-14, 2.0800000000000002e-13, 3.9000000000000005e-13]
r1 = 17.0e3
c1 = 60e-12
c2 = 2.27e-12
lks_window = 0.5e-9
fb_delay = 0.51e-9
