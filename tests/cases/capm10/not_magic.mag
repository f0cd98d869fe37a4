this is a list of rectangles, not a layout
rect 0 0 90 90
