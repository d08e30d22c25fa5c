# px_comp: headroom bench probed a schematic device

On the extracted px_comp the row held_headroom gave no value at any corner. The px_comp_headroom bench also read the tail device's V_DSAT and current through `@m.x1.xmt1...`, a device name that exists only in the schematic; the extraction names its devices X0, X1 and so on, so ngspice stopped on the expression and the run was void. Only nets keep their names through extraction.

The bench now measures nets alone. The tail's V_DSAT and current moved to the px_comp_offset bench, which reads device parameters anyway and runs on the schematic outside CI. On the extraction the held device's V_SD at 0.2 V was 0.434 V at tt, 0.496 V at ss_cold, 0.358 V at ff_hot and 0.211 V at fs_hot, before the second-stage change.
