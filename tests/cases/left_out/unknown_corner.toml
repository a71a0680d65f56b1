include = "signoff/kit_reference.limits.toml"

[[corner]]
name = "tt_025C_1v80"
lib = ["lib/kit_reference__tt_025C_1v80.lib"]

[[corner]]
name = "tt_100C_1v80"
