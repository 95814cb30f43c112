# Rows of the results_run case, in the form of signoff/biquad.toml

[[spec]]
name   = "f0_reach_low"
figure = "tune.f0_min_khz"
max    = 4.0
unit   = "kHz"
about  = "f0 at the lowest f0 code, every corner"

[[spec]]
name   = "f0_reach_high"
figure = "tune.f0_max_khz"
min    = 16.0
unit   = "kHz"
about  = "f0 at the highest f0 code, every corner"

[[spec]]
name    = "q_mismatch"
figure  = "qmatch.q"
min     = 1.8
max     = 2.2
samples = 4
corners = ["typical"]
reason  = "the specification states the mismatch run at the typical corner"
about   = "Q set to 2, every fixed-seed mismatch sample"

[[spec]]
name   = "thd_lp"
figure = "thd.thd_pct"
max    = 2.0
unit   = "%"
about  = "LP THD, 150 mVpp at 1 kHz | extracted"

[[spec]]
name   = "noise_lp"
figure = "noise.vn_uvrms"
max    = 300.0
unit   = "uVrms"
about  = "LP output noise from 10 Hz to 20 kHz"

[[spec]]
name    = "power"
figure  = "power.p_uw"
max     = 100.0
unit    = "uW"
corners = ["typical"]
reason  = "the specification states power at 1.8 V and 27 C on the typical process"
about   = "supply power with f0 at 10 kHz"

[[spec]]
name    = "centre_typical"
figure  = "resp.f0_khz"
min     = 9.5
max     = 10.5
unit    = "kHz"
corners = ["typical"]
reason  = "the nominal f0 code is centred at the typical corner alone"
about   = "f0 at the nominal f0 code"

[[spec]]
name   = "model_f0_agreement"
figure = "model.f0_err_pct"
max    = 5.0
unit   = "%"
about  = "worst f0 difference between the Verilog-A biquad and the transistors"
