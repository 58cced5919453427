# One net both switching and quiet
[nets]
switching = ["clk"]
quiet = ["clk", "hold"]
