include = "tests/cases/crossings/rows/nokit.toml"
