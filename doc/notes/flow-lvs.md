# flow: the flow's own LVS

## What was seen

`make lvs` in ORFS on the routed block wrote 6_final.cdl and then only the line "LVS not supported
on this platform" into 6_lvs.lvsdb, with exit status 0.

## Cause

The ihp-sg13g2 platform of the installed ORFS leaves KLAYOUT_LVS_FILE commented out, so the
target has no deck to run and compares nothing.

## Fix

None in the flow. The block's rows need no LVS, so flow/run.sh does not call `make lvs`, and the
README says so.
