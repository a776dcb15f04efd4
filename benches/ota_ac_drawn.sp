ota open-loop gain and unity-gain frequency with the amplify loads, on the drawn ota assembly

* the configuration lists the assembly itself, so no level is included
.include ota_ac_body.spice
.end
