Carvox shared OTA, output common mode 32 periods after the supply ramp, cmc started at the lower rail
.include ../spice/carvox_analog.spice

* A bench device holds cmc at VSSA until rst_n rises, so the CMFB has to pull it up from the lower rail.
.param trelease = 5u
.param start_level = 0
.include ota_startup.inc
.end
