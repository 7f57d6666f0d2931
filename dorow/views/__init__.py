"""Views of a cell: LEF, technology LEF, Liberty, Verilog, datasheet."""
