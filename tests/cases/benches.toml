include = "signoff/nokit.limits.toml"

[[bench]]
name = "clock"
deck = "build/netlist/tb_clock.spice"
may_fail = ["rise2", "Fall6"]

[[bench]]
name = "quiet"
deck = "build/netlist/tb_quiet.spice"

[[bench]]
name = "garbled"
deck = "build/netlist/tb_garbled.spice"
may_fail = [rise2, "fall2"]

[[spec]]
name = "clock_row"
may_fail = ["not_a_bench_key"]
