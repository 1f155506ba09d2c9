# Cases of the logic bench. Each group is one closed-loop run from reset around the plant
# in its file; a points group counts one case for each N and, with moves, one for each
# ordered pair of operating points.

[[group]]
name = "points_nominal"
kind = "points"
plant = "logic_nominal.toml"
moves = true

[[group]]
name = "points_slow"
kind = "points"
plant = "logic_slow.toml"
moves = false

[[group]]
name = "points_fast"
kind = "points"
plant = "logic_fast.toml"
moves = false

# target above band 7 at code 63 (N = 16) or below band 0 at code 0 (N = 8), on the shorted band filter
[[group]]
name = "above_band7_0p5pct"
kind = "beyond"
plant = "logic_nominal.toml"
side = "above"
margin = 0.005

[[group]]
name = "above_band7_1pct"
kind = "beyond"
plant = "logic_nominal.toml"
side = "above"
margin = 0.01

[[group]]
name = "below_band0_0p5pct"
kind = "beyond"
plant = "logic_nominal.toml"
side = "below"
margin = 0.005

[[group]]
name = "below_band0_1pct"
kind = "beyond"
plant = "logic_nominal.toml"
side = "below"
margin = 0.01

# 600 MHz midway between the code-32 points of bands 4 and 5
[[group]]
name = "band_boundary"
kind = "boundary"
plant = "logic_nominal.toml"
n = 12
band = 4

# the ring runs 10 % slow after lock at 600 MHz, beyond code 63 of its band
[[group]]
name = "frequency_jump"
kind = "jump"
plant = "logic_nominal.toml"
n = 12
jump = -0.10

# a point stored at code 54 after the ring fell 5 %: the code saturates before lock
[[group]]
name = "lasting_saturation"
kind = "saturation"
plant = "logic_nominal.toml"
n = 12
preset = 54
drop = 0.05

# band 0 at code 0 runs at 392 MHz, N = 8
[[group]]
name = "centring_band0"
kind = "centring"
plant = "logic_nominal.toml"
n = 8
bottom = 392e6

# 800 MHz at code 62.25 of band 7
[[group]]
name = "code_62_band7"
kind = "top_code"
plant = "logic_nominal.toml"
n = 16
code = 62.25
cycles = 600

# FB 0 to 150 ps from REF in both orders
[[group]]
name = "fb_near_ref"
kind = "fb_near_ref"
plant = "logic_nominal.toml"
n = 12
cycles = 10000
spread_ps = 150

# the band search's 64-cycle FB count with FB from 40 to 60 MHz, random phase against REF, and
# FB edges within 3 ps of the window's REF edges at the frequencies that fill it exactly
[[group]]
name = "search_count"
kind = "search_count"
plant = "logic_nominal.toml"
low = 40e6
high = 60e6
frequencies = 101
near_ps = 3
seed = 3

# 200 band-table frequencies log-spaced from 400 MHz on a ring scaled 1.12 to 800 MHz on one
# scaled 0.89, each calibrated, held and relocked from its stored point with FB 5 ns late and
# 5 ns early. The sweep sets the ring scale, so a plant gives only its band table and gains.
[[group]]
name = "target_sweep_nominal"
kind = "target_sweep"
plant = "logic_nominal.toml"
targets = 200
scale_low = 0.89
scale_high = 1.12
restart_error_ns = 5

# bands 0 and 7 moved 2 % towards each other, as in both scaled plants
[[group]]
name = "target_sweep_spread"
kind = "target_sweep"
plant = "logic_slow.toml"
targets = 200
scale_low = 0.89
scale_high = 1.12
restart_error_ns = 5

[[group]]
name = "register_readback"
kind = "registers"
plant = "logic_nominal.toml"

[[group]]
name = "sequence_timing"
kind = "sequence"
plant = "logic_nominal.toml"

# a relock to a preset 48 codes from the lock, one walking down and one up, as typ presets give
# at the fast corner: the gear must engage once and release before lock, and the loop must come
# within 0.5 % and lock within 3 us
[[group]]
name = "gear_far_preset"
kind = "gear"
plant = "logic_fast.toml"
n = 12
offset = 48
engage = true

# presets 4 codes either side of the lock with FB 3 ns late and early must never engage it
[[group]]
name = "gear_close_preset"
kind = "gear"
plant = "logic_fast.toml"
n = 12
offset = 4
engage = false
restart_errors_ns = [3, -3]

# a calibration at N = 14 from reset, with a centring move, through the plant's filtered nodes;
# the ring at 0.985 of the nominal plant puts the lock on the shorted band filter near code 57 of band 5
[[group]]
name = "bypass_cold_start"
kind = "bypass_start"
plant = "logic_nominal.toml"
ring_scale = 0.985
n = 14

# loss of lock after the ring runs 10 % slow at 600 MHz, and the band move that follows
[[group]]
name = "bypass_band_move"
kind = "bypass_move"
plant = "logic_nominal.toml"
n = 12
jump = -0.10

# at 600 MHz the ring runs 10 % slow after the first lock, beyond code 63 of its band, and 6 % fast
# after the relock, beyond code 0 of the next, and so on in turn, 200 cycles into every lock:
# after two band moves the next loss sets cal_fail
[[group]]
name = "loss_in_both_bands"
kind = "band_cycle"
plant = "logic_nominal.toml"
n = 12
jump = -0.10
back = 0.06
hold = 200
losses = 3

# the same steps 1100 cycles into every lock, past the controller's hold, so every loss moves
# the band
[[group]]
name = "loss_after_held_locks"
kind = "band_cycle"
plant = "logic_nominal.toml"
n = 12
jump = -0.10
back = 0.06
hold = 1100
losses = 3

# mode changes between the N = 8 and N = 16 points and back
[[group]]
name = "bypass_mode_change"
kind = "bypass_mode"
plant = "logic_nominal.toml"
