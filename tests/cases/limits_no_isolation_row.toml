# Limits file without the isolation row under mismatch
kind = "analog"
kit  = "ihp-sg13g2"

[[spec]]
name   = "lo_rf_isolation"
figure = "isolation.lo_rf_db"
min    = 40
at     = {vdd = [1.08, 1.2, 1.32]}
