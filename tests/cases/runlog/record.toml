# Fill-in record of the reader's tests
[amp]
sparse = 1000
klu = 200
