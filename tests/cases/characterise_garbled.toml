[[corner]]
name = "tt
process = "tt"
