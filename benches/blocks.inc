* every block, so that a layout that a configuration lists replaces its schematic
.include ../cells/autora_quad.sp
.include ../cells/autora_rftune.sp
.include ../cells/autora_bias.sp
.include ../cells/autora_lobuf.sp
.include ../cells/autora_tia.sp
.include ../cells/autora_top.sp
