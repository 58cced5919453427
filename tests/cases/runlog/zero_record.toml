[amp]
sparse = 0
