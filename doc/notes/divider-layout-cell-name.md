# Divider layout: cell name from the save path

Magic names a cell after the path given to `save`. The first script saved the
top cell as build/gds/cml_div2.mag before writing the GDS, so the GDS held a
top cell named build/gds/cml_div2 and signoff found no cell cml_div2. The
script now writes only the GDS, and the top cell keeps its name.
