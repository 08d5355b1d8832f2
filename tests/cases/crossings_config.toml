# crossings configuration, two includes deep
include = "tests/cases/crossings_signoff.toml"
name = "crossings"
