"""Liberty from ngspice runs on the extracted netlists, in the energized static state."""
