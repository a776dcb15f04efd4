ota open-loop gain and unity-gain frequency with the amplify loads

* the ota's level, which joins its drawn leaves
.include ../cells/ota.spice
.include ota_ac_body.spice
.end
