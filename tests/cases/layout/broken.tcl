# ------------------------------------------------------------------
# broken.tcl   test generator that raises after writing
# ------------------------------------------------------------------

# Test input: a generator that writes its GDS and then raises an error,
# as a generator does when an edge falls off the grid late in a build.
load broken
box values 0i 0i 100i 100i
paint metal1
file mkdir [file join $build_dir gds]
gds write [file join $build_dir gds broken.gds]
error "edge 1002.5 is off grid"
