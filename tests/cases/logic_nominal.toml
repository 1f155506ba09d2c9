# logic bench plant: the architecture's budgets
corner = "nominal"
f_ref = 50000000.0
ring_scale = 1.0
alpha_up = 0.17
alpha_dn = 0.17
epsilon = 0.0031
t_g = 1e-08
t_dz = 4e-11
pulse_gain_per_ns = 0.1
first_pulse = 5e-09
tau = 2.75e-08
replica_pole = 90000000.0
divider_delay = 3.2e-10
control_delay = 2e-10

[[band]]
index = 0
gain = 1.0
codes = [0, 32, 63]
freqs = [310000000.0, 341492063.4920635, 372000000.0]

[[band]]
index = 1
gain = 1.0
codes = [0, 32, 63]
freqs = [353399999.99999994, 389300952.38095236, 424079999.99999994]

[[band]]
index = 2
gain = 1.0
codes = [0, 32, 63]
freqs = [402875999.99999994, 443803085.7142857, 483451199.9999999]

[[band]]
index = 3
gain = 1.0
codes = [0, 32, 63]
freqs = [459278639.9999999, 505935517.7142856, 551134367.9999999]

[[band]]
index = 4
gain = 1.0
codes = [0, 32, 63]
freqs = [523577649.59999985, 576766490.1942856, 628293179.5199997]

[[band]]
index = 5
gain = 1.0
codes = [0, 32, 63]
freqs = [596878520.5439997, 657513798.8214854, 716254224.6527996]

[[band]]
index = 6
gain = 1.0
codes = [0, 32, 63]
freqs = [680441513.4201596, 749565730.6564933, 816529816.1041914]

[[band]]
index = 7
gain = 1.0
codes = [0, 32, 63]
freqs = [775703325.2989819, 854504932.9484024, 930843990.3587782]
