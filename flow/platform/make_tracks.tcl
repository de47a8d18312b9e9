# Routing tracks of zt_hv blocks (*zutile — architecture*, section 12). Metal1 and Metal2 at
# the row template's pitches and offsets, so that each pin's Metal2 tracks are the router's;
# Metal3 to Metal5 at the technology LEF's pitches (0.42 horizontal, 0.48 vertical, the same
# as Metal1 and Metal2) on the same offsets, so the tracks of one direction stack.
# The numbers come from zt_hv_template.tcl, written by `make platform` from the template.
source $::env(PLATFORM_DIR)/zt_hv_template.tcl

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer \
    -x_offset $::zt(m2_track_offset_um) -x_pitch $::zt(site_um) \
    -y_offset $::zt(m1_track_offset_um) -y_pitch $::zt(track_um)
}
# The top metals are not routed on (MAX_ROUTING_LAYER Metal5); their tracks are the
# technology LEF's, so that the router's layer list is whole.
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
