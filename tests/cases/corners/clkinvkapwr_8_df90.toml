kit_corner = "tt_025C_1v80"
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]

[stress]
time_s = 315576000.0        # ten years
temperature_c = 25.0

[stress.duty.sky130_fd_sc_hd__lpflow_clkinvkapwr_8]
A = 0.9

# N_ot and eta0 are stated assumptions of the project, not sky130 data
[defects.nmos]
n_ot_per_um2 = 200.0
eta0_mv_um2 = 0.25
sigma0_mv = 10.0

[defects.pmos]
n_ot_per_um2 = 200.0
eta0_mv_um2 = 0.25
sigma0_mv = 10.0

[traps]
emission_relax_decades = [1.0, 10.0]
capture_relax_decades = [9.0, 15.0]
capture_stress_ratio = 0.1
emission_stress_ratio = 100.0
half_width_decades = 1.0
