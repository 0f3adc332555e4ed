# box with three values; written for the width test
drc off
load garbled_box -silent
box values 0um 0um 1.64um
paint metal6
