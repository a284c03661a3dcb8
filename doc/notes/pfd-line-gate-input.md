# Line gate input of dll_pfd

The plan gave dll_pfd the ports ref, fb and arm, with the line gate inside the cell. The receivers, however, drive the detector from their out port and the line gate and divider from their buf port, so that each receiver output carries the same load as its twin. With only ref, the line gate would have hung on the receiver output and loaded the reference side alone, which is the skew that the equal-buffer fix removes.

dll_pfd therefore has a fifth input, refbuf, that feeds only the line gate. The feedback buffer drives a second dll_pfd, held disarmed, whose refbuf input gives the same load.
