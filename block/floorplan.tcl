# Shift register floorplan

# Four rows of eight flip-flops with room to route, um
set rows 4
set row_sites 208
set site_width 0.48
set row_height 5.88
set density 0.75

# Keep the core on the Metal1 and Metal2 tracks and on a row pitch from the die edge, with room
# for the pins and the rings
set core_left 4.80
set core_bottom 5.88
set margin_x 4.80
set margin_y 5.88
