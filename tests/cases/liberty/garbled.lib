/* ----------------------------------------------------------------------
   garbled.lib    Library with a garbled attribute line
   ---------------------------------------------------------------------- */
library ("kwcase") {
    time_unit : "1ns";
    voltage_unit = "1V";
}
