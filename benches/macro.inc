* The macro's cells, for the benches
.include ../cells/core_array.spice
.include ../cells/core_res.spice
.include ../cells/core.spice
.include ../cells/ota.spice
.include ../cells/upshift.spice
.include ../cells/trimdac.spice
.include ../cells/follower.spice
.include ../cells/startup.spice
.include ../cells/iso.spice
.include ../cells/latch.spice
.include ../cells/hokan_analog.spice
.include ../cells/sar_logic.spice
.include ../cells/hokan.spice
