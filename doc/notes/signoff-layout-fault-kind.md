# Layout fault listed in the IP's configuration

The planted layout fault (the PFD's outputs crossed on their risers, `tests/faults/pfdcp_outputs_crossed.patch`) was listed with `fails = "lvs"` in both `signoff/pfdcp.toml` and `signoff/sscg.toml`. The IP's configuration is of kind models, which has no LVS check, so signoff refused the entry and the whole run of commit 7858d1c ended SIGNOFF FAIL although every other fault was caught.

The entry now stands only in `signoff/pfdcp.toml`, the configuration of kind analog that draws, checks and extracts the cell, where LVS catches the fault. The IP's configuration keeps the circuit fault of the same cell, which its pump bench catches.
