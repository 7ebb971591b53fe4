# no rows
