* cells, ports and pieces of the frozen-switch benches
.include blocks.inc
.include ports.inc
.include frozen_parts.inc
