# no edge is left out
