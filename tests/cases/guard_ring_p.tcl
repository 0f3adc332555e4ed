# p guard ring, 1 um wide with two contact rows, around the box (0, 0) to (4, 3); hand-written
drc off
crashbackups stop
load ring_case -silent
select top cell
snap internal
box values -1um -1um 5um 0um
paint hvpsd
box values -1um -1um 5um 0um
paint metal1
box values -1um 3um 5um 4um
paint hvpsd
box values -1um 3um 5um 4um
paint metal1
box values -1um 0um 0um 3um
paint hvpsd
box values -1um 0um 0um 3um
paint metal1
box values 4um 0um 5um 3um
paint hvpsd
box values 4um 0um 5um 3um
paint metal1
box values 0.05um -0.75um 3.95um -0.25um
paint hvpsc
box values 0.05um 3.25um 3.95um 3.75um
paint hvpsc
box values -0.75um -0.75um -0.25um 3.75um
paint hvpsc
box values 4.25um -0.75um 4.75um 3.75um
paint hvpsc
box values 2um -0.5um 2um -0.5um
label VSS c metal1
port make 1
select top cell
save ring_case
gds write ring_case.gds
quit -noprompt
