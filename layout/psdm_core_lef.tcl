# LEF ABSTRACT
# Magic runs in build/layout on the cells that the layout script left there. With -hide each
# layer's obstruction covers the block but for a cut around the pins.
load psdm_core
lef write psdm_core -hide
quit -noprompt
