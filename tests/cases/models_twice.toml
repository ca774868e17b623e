[[corner]]
name = "tt"
name = "ss"
