/* ----------------------------------------------------------------------
   open_string.lib    Library with a string that is never closed
   ---------------------------------------------------------------------- */
library ("kwcase") {
    time_unit : "1ns;
    voltage_unit : 1V;
}
