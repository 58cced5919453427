# Metal of a plain name that both placed pairs hold
[nets]
switching = ["ga"]
quiet = ["da"]
