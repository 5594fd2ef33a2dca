# A plain extraction, as any user of the GDS would run it: `gds read`, then
# `extract all` and `ext2spice lvs`, with no `port make`, no flattening and no
# label of our own. The ports of the top .subckt are then only those Magic made
# from the GDS itself: texts that lie on a pin shape of their layer.
@READ@
extract all
ext2spice lvs
ext2spice -o {@OUT@}
rotary_status "DONE plain_ports"
quit -noprompt
