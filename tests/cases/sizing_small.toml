# ==============================================================================
# sizing_small.toml    Short sizing run with easy targets, for worker tests
# ==============================================================================

kit = "ihp-sg13g2"

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

[targets]
gain_min         = "8 dB"
gain_1v0_min     = "7 dB"
noise_max        = "4 nV/rtHz"
current_max      = "6 mA"
p1db_min         = "-20 dBm"
switch_ratio_min = 0.75
swing_ratio_min  = 1.0
gm_fingers_max   = 120
ft_ratio_min     = 0.2
gate_noise_max   = "0.5 nV/rtHz"
allowance        = "3 dB"
allowance_1v0    = "3 dB"

# ------------------------------------------------------------------------------
# Conditions, equal to those of the locked limits file
# ------------------------------------------------------------------------------

[conditions]
f_rf        = "2.44 GHz"
f_if        = "10 MHz"
source      = "50 ohm"
temperature = "27 C"

# ------------------------------------------------------------------------------
# Corner points of each judgement, as corner and supply
# ------------------------------------------------------------------------------

[corners]
current  = ["ff 1.2 V"]
noise    = ["ss 1.08 V"]
gain     = ["ss 1.08 V"]
headroom = ["tt 1.0 V"]
ft       = ["ss 1.08 V"]
switch   = ["ss 1.08 V"]
swing    = ["ss 1.08 V"]
verify   = ["ss 1.08 V"]

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

[search]
seed            = 1
trials          = 12
candidates      = 1
fallback_margin = 0.1
feeds           = ["rdd"]
finger_widths   = ["5 um", "10 um", "20 um"]
length          = ["0.13 um", "1 um"]
nmos_width      = ["60 um", "600 um"]
pmos_width      = ["120 um", "1200 um"]
rdd             = ["50 ohm", "500 ohm"]
cc              = ["0.3 pF", "2 pF"]
rb              = ["300 ohm", "3 kohm"]
rl              = ["500 ohm", "4 kohm"]
switch_width    = ["10 um", "80 um"]

# ------------------------------------------------------------------------------
# Parts that the search does not vary
# ------------------------------------------------------------------------------

[fixed]
rf            = "design/rf_study.json"
switch_length = "0.13 um"
rdd_width     = "10 um"
cdec          = "30 um"
clo           = "18 um"
rg            = { width = "0.5 um", length = "20 um" }
rrep          = { width = "0.5 um", length = "15 um" }
nrep          = { width = "1 um", length = "0.13 um", fingers = 1 }
