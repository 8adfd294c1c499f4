this is not TOML = [
