include = "tests/cases/char_limits.toml"

[[corner]]
name = "typ_27C"
temp = 25
