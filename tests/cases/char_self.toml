include = "tests/cases/char_self.toml"
