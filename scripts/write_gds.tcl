# Writes BLOCK.gds beside BLOCK.mag for the layout plots; run from build/layout
set block $env(BLOCK)
load $block
gds write $block.gds
quit -noprompt
