filler_placement $::env(SEQUENCER_FILL_CELLS)
global_connect
check_placement
