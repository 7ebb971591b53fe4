[[line
