# LEF abstracts of the drawn cells, written by Magic from their GDS (make layout). The cells
# are blocks: every layer under the pins is hidden behind obstructions (-hide), and the
# rails carry their use.
gds readonly true
foreach cell $::env(CELLS) {
    gds read build/gds/$cell.gds
    load $cell
    select top cell
    port vdd use power
    port vss use ground
    lef write build/lef/$cell.lef -hide
}
quit -noprompt
