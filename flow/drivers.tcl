# the output drivers become kit buffers, as in the project's own synthesis
chtype -map rotator_drive sg13g2_buf_2
