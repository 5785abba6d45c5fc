# a small search for the resume test: eight trials in batches of two round the first sizing
base = "sizing/por_first.toml"
seed = 3
trials = 8
batch = 2

[counts.ladder]
bottom = [26, 30]
top = [34, 38]
group = [1, 3]

[counts.mirror]
units = [1, 4]

[counts.pcell]
units = [1, 3]

[lengths.mirror]
length = [4, 10]
