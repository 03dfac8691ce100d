* Estimated wiring between the blocks, in the top cell of the models configuration only
* make netlist adds these lines to cells/courail.spice in build/netlist/courail_estimated.spice. The macro's
* own extraction measures this wiring, and LVS refuses ideal capacitors, so they stay out of cells/courail.spice.
cw_fold_top_a fold_top_a vss 20f
cw_fold_top_b fold_top_b vss 20f
cw_fold_bot_a fold_bot_a vss 20f
cw_fold_bot_b fold_bot_b vss 20f
cw_float_top float_top vss 20f
cw_float_bot float_bot vss 20f
cw_gate_p gate_p vss 20f
cw_gate_n gate_n vss 20f
