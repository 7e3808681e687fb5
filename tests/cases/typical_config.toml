[[bench]]
name = "iout"
deck = "benches/iout.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "model"
command = "python3 model/bench.py"

[[spec]]
name = "function_typical"
figure = "iout.err_pct"
max = 2
unit = "%"
about = "worst output against 10 nA at 27 C, 1.8 V"
corners = ["tt"]

[[spec]]
name = "accuracy"
figure = "iout.err_pct"
max = 12.5
unit = "%"
about = "worst output against 10 nA, untrimmed, every corner, supply and temperature"
at = {temp = [0, 27, 70], vdd = [1.6, 1.8, 1.95]}

[[spec]]
name = "mismatch"
figure = "iout.iout_na"
samples = 30
statistic = "sigma/mean"
max = 0.03
about = "source output current sigma/mu at 27 C, fixed seeds"

[[spec]]
name = "startup"
figure = "startup.t90_ms"
max = 2
unit = "ms"
about = "time to 90% of the final current of every output after a 10 us supply ramp"

[[spec]]
name = "startup_ramp"
figure = "startup.t90_ms"
max = 2
unit = "ms"
about = "settling after the end of a 1 us, 1 ms, 10 ms and 50 ms supply ramp"
at = {ramp = ["1u", "1m", "10m", "50m"]}

[[spec]]
name = "startup_peak"
figure = "startup.peak_ratio"
max = 3
about = "highest value of any output during start-up against its final value, after a 10 us and a 1 ms supply ramp"
at = {ramp = ["10u", "1m"]}

[[spec]]
name = "model"
figure = "model.err_pct"
max = 3
unit = "%"
about = "Verilog-A model against the transistors, output current over 0 to 70 C"
