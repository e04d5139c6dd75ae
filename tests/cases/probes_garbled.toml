this is [not toml
