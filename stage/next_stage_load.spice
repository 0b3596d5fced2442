* Next-stage input load

.subckt next_stage_load inp inn vcm p2 p2b p2e p2eb vdd vss

* Half-size sampling capacitors, 0.3 pF each
Xcs_p top_p bs_p cap_cmim w=10u l=20u m=1
Xcf_p top_p bf_p cap_cmim w=10u l=20u m=1
Xcs_n top_n bs_n cap_cmim w=10u l=20u m=1
Xcf_n top_n bf_n cap_cmim w=10u l=20u m=1

* Bottom-plate input switches, half the first stage's
Xsis_pn inp p2 bs_p vss sg13_lv_nmos w=4u l=0.45u ng=1 m=1
Xsis_pp inp p2b bs_p vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xsif_pn inp p2 bf_p vss sg13_lv_nmos w=4u l=0.45u ng=1 m=1
Xsif_pp inp p2b bf_p vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xsis_nn inn p2 bs_n vss sg13_lv_nmos w=4u l=0.45u ng=1 m=1
Xsis_np inn p2b bs_n vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xsif_nn inn p2 bf_n vss sg13_lv_nmos w=4u l=0.45u ng=1 m=1
Xsif_np inn p2b bf_n vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* Top-plate switches, opened first by p2e
Xst_pn top_p p2e vcm vss sg13_lv_nmos w=6u l=0.45u ng=2 m=1
Xst_pp top_p p2eb vcm vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
Xst_nn top_n p2e vcm vss sg13_lv_nmos w=6u l=0.45u ng=2 m=1
Xst_np top_n p2eb vcm vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1

* Wiring estimates
Xw_inp inp vss cparasitic C=20f
Xw_inn inn vss cparasitic C=20f
Xw_top_p top_p vss cparasitic C=10f
Xw_top_n top_n vss cparasitic C=10f
Xw_bs_p bs_p vss cparasitic C=8f
Xw_bf_p bf_p vss cparasitic C=8f
Xw_bs_n bs_n vss cparasitic C=8f
Xw_bf_n bf_n vss cparasitic C=8f

.ends next_stage_load
