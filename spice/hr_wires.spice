* hr_wires: estimated routing capacitance on the nets between blocks, until they are drawn

.subckt hr_wires gp gn tailn tailp ndp ndm pdp pdm vo out_hv outb_hv vss

* INPUT GATES
cgp gp vss 20f    $ TG to both pairs, about 100 um of Metal2
cgn gn vss 20f

* FOLD NODES
cndp ndp vss 10f
cndm ndm vss 10f
cpdp pdp vss 10f
cpdm pdm vss 10f

* OUTPUT PATH
cvo vo vss 5f        $ kept short, the slewing node
cout_hv out_hv vss 15f    $ runs back to the divider strings
coutb_hv outb_hv vss 15f

.ends hr_wires
