# Made-up limits of the main configuration: two corners and the rows that the studies read.
kind = "digital"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.6
temp = 100

[[spec]]
name = "keeper_down_c2_1"
figure = "keeper.c2_1_down_ratio"
min = 2.0

[[spec]]
name = "keeper_up_c2_1"
figure = "keeper.c2_1_up_ratio"
min = 2.0

[[spec]]
name = "keeper_up_ac2p_1"
figure = "keeper.ac2p_1_up_ratio"
min = 2.0

[[spec]]
name = "keeper_write_dicelat_1"
figure = "keeper.dicelat_1_write_ratio"
min = 2.0

[[spec]]
name = "noise_c2_1"
figure = "keeper.c2_1_noise_pct"
max = 10
