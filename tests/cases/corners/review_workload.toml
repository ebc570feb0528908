# the review's workload corner: clkinvkapwr_8 A at DF 0.35, inputiso0n_1 A at
# DF 0.65 and SLEEP_B at DF 0.2, after 3.0e6 s at 25 C, with defect figures and
# trap ranges apart from the default corners
kit_corner = "tt_025C_1v80"
cells = ["sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "sky130_fd_sc_hd__lpflow_inputiso0n_1"]

[stress]
time_s = 3.0e6
temperature_c = 25.0

[stress.duty.sky130_fd_sc_hd__lpflow_clkinvkapwr_8]
A = 0.35

[stress.duty.sky130_fd_sc_hd__lpflow_inputiso0n_1]
A = 0.65
SLEEP_B = 0.2

# N_ot and eta0 are stated assumptions of the project, not sky130 data
[defects.nmos]
n_ot_per_um2 = 260.0
eta0_mv_um2 = 0.18
sigma0_mv = 6.0

[defects.pmos]
n_ot_per_um2 = 140.0
eta0_mv_um2 = 0.33
sigma0_mv = 6.0

[traps]
emission_relax_decades = [1.5, 9.5]
capture_relax_decades = [8.5, 14.5]
capture_stress_ratio = 0.1
emission_stress_ratio = 100.0
half_width_decades = 0.8
