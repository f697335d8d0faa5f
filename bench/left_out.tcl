# ------------------------------------------------------------------
# left_out.tcl    Cases left out of the row sets and reports
# ------------------------------------------------------------------

# Each case below misses the methods row, so it is left out of the
# audit bench's sets and of the release reports, and stands in
# signoff/pending with its measured gap under the key
# left_out:CORNER/CELL/PIN/CASE at both typical corners. Only an edit
# here brings one back. The package reads the list into
# usecap::left_out.
set left_out {
    {sg13g2_IOPadInOut16mA c2p    c2p_en=1 "ring and charge differ by 8% with the driver enabled"}
    {sg13g2_IOPadInOut30mA c2p    c2p_en=1 "ring and charge differ by 8% with the driver enabled"}
    {sg13g2_IOPadInOut16mA c2p_en c2p=1    "ring and charge differ by 8% with c2p high"}
    {sg13g2_IOPadInOut30mA c2p_en c2p=1    "ring and charge differ by 8% with c2p high"}
}
