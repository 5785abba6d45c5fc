# corner list cut off in the middle of an entry
[[corner]]
name = "tt_27
process = "tt"
