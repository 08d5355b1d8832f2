include = "tests/cases/crossings_config_loop.toml"
