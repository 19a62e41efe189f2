"""Layout generators: a Magic Tcl writer and one module for each primitive."""
