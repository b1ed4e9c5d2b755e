"""The routed block: its DEF reader, the lane check and stepping, and the lane wires from its SPEF."""
