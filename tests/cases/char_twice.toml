include = "tests/cases/char_limits.toml"
kind = "models"
