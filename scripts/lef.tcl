# Write a LEF abstract of one cell from its GDS
set cell $::env(CELL)
gds read build/gds/$cell.gds
load $cell
select top cell
port makeall
lef write build/lef/$cell.lef -hide
quit -noprompt
