# ------------------------------------------------------------------------------
# cdl.tcl: CDL netlist of the routed sequencer
# ------------------------------------------------------------------------------
# The stock finish script leaves the filler class out, and the decap cells on
# VTEST belong to it, so the writer is called here with the fillers included.
read_db $::env(CDL_DB)
write_cdl -include_fillers -masters $::env(CDL_MASTERS) $::env(CDL_OUT)
