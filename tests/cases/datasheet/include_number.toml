include = 5
