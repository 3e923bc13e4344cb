* Kit model loading alone
* Run from a folder that holds models.spice; no analysis is run.
.include models.spice
rload a 0 1k
vload a 0 0
.end
