BERGA core ring pair on the schematic
.include trim_code_schematic.sp
.include core_rings.sp
.include core_wire_loads.sp
