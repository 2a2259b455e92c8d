# ==============================================================================================
# make_tracks.tcl -- routing tracks of the tulsar controller's floorplan (ORFS MAKE_TRACKS)
# The platform's own tracks miss the cells' grid (Metal1 0.48 x 0.48, Metal2 0.42 x 0.42). The
# standard cells' pins lie on the site's grid, 0.48 um across (CoreSite width) and 0.42 um up
# (a ninth of the 3.78 um row), so every layer that reaches a pin gets those pitches.
# ==============================================================================================
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
# The top metals carry only the power grid: the platform's pitches, unchanged.
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
