note = "stray"
