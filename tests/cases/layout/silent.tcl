# ------------------------------------------------------------------
# silent.tcl   test generator that writes nothing
# ------------------------------------------------------------------

# Test input: a generator that ends without an error and without its views.
load silent
box values 0i 0i 100i 100i
paint metal1
