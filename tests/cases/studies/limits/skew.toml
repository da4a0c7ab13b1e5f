# Made-up limits of the skew configuration: the typical corner alike with main.toml, one skewed corner,
# and every row that the studies read, noise_c2_1 included.
kind = "analog"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "fs_100C_1v60"
process = "fs"
vdd = 1.6
temp = 100

[[spec]]
name = "keeper_down_c2_1"
figure = "keeper.c2_1_down_ratio"
min = 2.5

[[spec]]
name = "keeper_up_c2_1"
figure = "keeper.c2_1_up_ratio"
min = 2.5

[[spec]]
name = "keeper_write_dicelat_1"
figure = "keeper.dicelat_1_write_ratio"
min = 2.0

[[spec]]
name = "noise_c2_1"
figure = "keeper.c2_1_noise_pct"
max = 12
