"""ucpad: port models for the sky130_fd_io pad macros.

Magic extracts the pad layout, each port net's RC network is reduced by PRIMA and
Liao-Dai (Honkala, *Building blocks for fast circuit simulation*, chapter 5), and the
reduced nets are written as SPICE subcircuits and assembled into the netlist that is
characterised.
"""

__version__ = "0.1.0"
