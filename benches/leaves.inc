* every leaf as a real subcircuit; signoff drops those that its configuration lists, so each
* configuration simulates its drawn block from the layout and the other leaves from their schematics
.include ../build/leaves/bedsha_bias.spice
.include ../build/leaves/bedsha_bootstrap.spice
.include ../build/leaves/bedsha_bottomplate.spice
.include ../build/leaves/bedsha_clkgen.spice
.include ../build/leaves/bedsha_opamp.spice
.include ../build/leaves/bedsha_trimdac.spice
