[[edge]
