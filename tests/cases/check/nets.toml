# A clock that must keep clear of a hold node
[nets]
switching = ["clk"]
quiet = ["hold"]
