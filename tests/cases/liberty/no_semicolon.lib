/* ----------------------------------------------------------------------
   no_semicolon.lib    Library with an attribute lacking its semicolon
   ---------------------------------------------------------------------- */
library ("kwcase") {
    cell ("kw_a") {
        area : 3.75
        cell_footprint : "kw_a";
    }
}
