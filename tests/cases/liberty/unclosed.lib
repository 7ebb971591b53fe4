/* ----------------------------------------------------------------------
   unclosed.lib    Library whose cell group is never closed
   ---------------------------------------------------------------------- */
library ("kwcase") {
    time_unit : "1ns";
    cell ("kw_a") {
        area : 1.0;
    }
    cell ("kw_b") {
        area : 2.0;
}
