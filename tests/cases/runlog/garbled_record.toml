[amp]
sparse = 
