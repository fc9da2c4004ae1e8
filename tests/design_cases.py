# ==============================================================================
# design_cases.py    Bad design files of tests/cases/ and the words they fail with
# ==============================================================================

# One reader (alymixsizer/design.py) serves the netlist writer and the layout
# generator, so both tests expect the same words for each file.
BAD_DESIGNS = [
    ("design_missing_key.json",        "key gm.rf.l_um: missing"),
    ("design_wrong_type.json",         "key gm.nmos.w_um: expected a number"),
    ("design_garbled.json",            "not valid JSON"),
    ("design_nokit.json",              "key kit: unknown kit 'nokit'"),
    ("design_missing_load.json",       "key load: missing"),
    ("design_missing_mixer_key.json",  "key mixer.rb.l_um: missing"),
    ("design_odd_switch_fingers.json", "key switch.nmos.ng: must be even to split each switch into two units"),
    ("design_rppd_off_grid.json",      "key gm.rf.l_um: 5.566 um is off the 5 nm grid"),
]
