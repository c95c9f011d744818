# expect: invalid basic string (line
# expect-field: name
# the file cut inside the name
name = "gold