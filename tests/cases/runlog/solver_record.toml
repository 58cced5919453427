[amp]
dense = 1000
