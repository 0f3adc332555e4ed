# A TopMetal1 tab 5 nm under its least width and a Metal5 island 5 nm off its drawn height, as the
# cap array drew them at side 11.45 before the fix, beside a tab and a TopVia1 region of the right size;
# written for the width test
drc off
load narrow_tab -silent
box values -2.86um 5.1um -1.225um 8.6um
paint metal6
box values 4um 5.1um 5.64um 8.6um
paint metal6
box values -3.5um 7.3um -1.5um 8.295um
paint metal5
box values -2.355um 7.49um -1.735um 8.11um
paint via5
save narrow_tab
