include = [5]
