# Limits file whose TOML does not parse
kind = "analog"
[[spec]
name = "lo_rf_isolation_mc"
