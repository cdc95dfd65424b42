# the second corner spells temp as tmp
include = "signoff/pfga_spike.limits.toml"

[spice]
options = "gmin=1e-18"

# one crossing of each kind
[[corner]]
name = "sf_85_cap_low"
process = "sf"
vdd = 1.2
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "fs_85_leak3"
process = "fs"
vdd = 1.2
tmp = 85
params = {pw2dn_leak = 3}

[[bench]]
name = "op"
deck = "designs/pfga_spike/benches/op.sp"
