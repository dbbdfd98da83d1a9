* receiver model on the logic supply; the correlator's input and the wiring load data
.model receiver hoist_wake
nreceiver inp inn data vddd 0 receiver
vddd vddd 0 1.2
cdata data 0 5f
