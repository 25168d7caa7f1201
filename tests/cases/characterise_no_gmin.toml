include = "signoff/bulvgen.limits.toml"

[spice]
options = "reltol=1e-4"
