"""Library views written from the layout and the characterisation: LEF, Liberty,
Verilog, CDL and datasheets under lib/."""
