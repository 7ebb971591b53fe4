note = "a top-level key"
