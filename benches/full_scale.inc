* Full scale, the differential DAC level over VDDA: 2CD/Cs1 with CD one unit and Cs1 three
.param full_scale = 0.6666667
