* ------------------------------------------------------------------------------
* xfmr.spice  Lumped coupled models of transformers T1 and T2
* ------------------------------------------------------------------------------
* Every winding has Q = 10 at 10 GHz between its ends (R = wL/10 of the whole
* winding), so each half carries R = w*L*(1 + kh)/10 in series.
* The two halves of a centre-tapped winding couple with kh = 0.5 and the two
* windings with k = 0.7. Opposite halves of the two windings couple with k*kh,
* so the differential and the common mode both see k = 0.7 and the coupling
* matrix stays positive definite (eigenvalues 0.15, 0.45, 0.85 and 2.55).

* ---------------------------------------------------------------- T1
* Drain winding d_p-ct_d-d_n (ct_d to vdd), gate winding g_p-ct_g-g_n
* (ct_g to vbias). The gate halves are entered from the centre tap outwards,
* so a rising d_p drives g_p down: each gate gets k*n = 0.29 of its own
* drain swing in antiphase (n = 0.41), which keeps the peak Vgd near the
* stress limit at the fast corner.
.subckt xfmr_t1 d_p d_n ct_d g_p g_n ct_g
Ld1 d_p    nd1    367.4p
Rd1 nd1    ct_d   3.462
Ld2 ct_d   nd2    367.4p
Rd2 nd2    d_n    3.462
Lg1 ct_g   ng1    61.6p
Rg1 ng1    g_p    0.581
Lg2 g_n    ng2    61.6p
Rg2 ng2    ct_g   0.581

Kdd Ld1 Ld2 0.5
Kgg Lg1 Lg2 0.5
Kd1 Ld1 Lg1 0.7
Kd2 Ld2 Lg2 0.7
Kx1 Ld1 Lg2 0.35
Kx2 Ld2 Lg1 0.35
.ends xfmr_t1

* ---------------------------------------------------------------- T2
* Source winding s_p-ct_s-s_n (ct_s to vss through rdeg), buffer winding
* b_p-ct_b-b_n (ct_b to the buffer common mode), b_p in phase with s_p.
* The 1.1 turns ratio steps the source swing up for the buffer input.
.subckt xfmr_t2 s_p s_n ct_s b_p b_n ct_b
Ls1 s_p    ns1    1.33n
Rs1 ns1    ct_s   12.54
Ls2 ct_s   ns2    1.33n
Rs2 ns2    s_n    12.54
Lb1 b_p    nb1    1.6n
Rb1 nb1    ct_b   15.08
Lb2 ct_b   nb2    1.6n
Rb2 nb2    b_n    15.08

Kss Ls1 Ls2 0.5
Kbb Lb1 Lb2 0.5
Ks1 Ls1 Lb1 0.7
Ks2 Ls2 Lb2 0.7
Kx1 Ls1 Lb2 0.35
Kx2 Ls2 Lb1 0.35
.ends xfmr_t2
