# Limits file whose isolation row under mismatch has no sample count
kind = "analog"
kit  = "ihp-sg13g2"

[[spec]]
name    = "lo_rf_isolation_mc"
figure  = "isolation.lo_rf_db"
min     = 40
at      = {vdd = [1.08, 1.2, 1.32]}
corners = ["tt"]
