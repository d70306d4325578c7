# ORFS writes each stage's SDC without the derate, so the SDC is read again wherever timing is
# repaired after the tree. SDC_FILE is unset in those stages, so its path comes as CLADS_SDC.
set ::clock_tree_built 1
source $::env(CLADS_SDC)
