* search state, made before the first transient so that it lives in the const plot
* and keeps its value across the plots that each tran opens
{{declarations}}
* Only what the judges read is kept: the outputs, and the input currents that
* the capacitance is integrated from.
save {{saved}}
