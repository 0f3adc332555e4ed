# paint with no box before it; written for the width test
drc off
load no_box -silent
paint metal6
