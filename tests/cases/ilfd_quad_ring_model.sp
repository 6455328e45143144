*-------------------------------------------------------------------------------
* ilfd_quad_ring_model.sp   behavioural ring for the trim search's test
*-------------------------------------------------------------------------------
* Free run at v(fr) Hz (the test writes fr from the code bits Vc0..); with the tank on (amp > 0) the ring follows the tank's phase ph at a third of it, and the
* buffered phases are clean clocks a quarter cycle apart.
Vamp amp 0 0
Bth th 0 V = v(amp) > 0.01 ? v(ph) / 3 : v(fr) * time
Bi i 0 V = 1.2 + 0.15 * sin(6.283185307179586 * v(th))
Bib ib 0 V = 1.2 - 0.15 * sin(6.283185307179586 * v(th))
Bq q 0 V = 1.2 + 0.15 * sin(6.283185307179586 * (v(th) - 0.25))
Bqb qb 0 V = 1.2 - 0.15 * sin(6.283185307179586 * (v(th) - 0.25))
Boi out_i 0 V = 0.9 + 0.9 * tanh(8 * sin(6.283185307179586 * v(th)))
Boq out_q 0 V = 0.9 + 0.9 * tanh(8 * sin(6.283185307179586 * (v(th) - 0.25)))
Boib out_ib 0 V = 0.9 - 0.9 * tanh(8 * sin(6.283185307179586 * v(th)))
Boqb out_qb 0 V = 0.9 - 0.9 * tanh(8 * sin(6.283185307179586 * (v(th) - 0.25)))
