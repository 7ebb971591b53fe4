# ----------------------------------------------------------------------
# no_cells.toml          Catalogue without a cell table
# ----------------------------------------------------------------------

