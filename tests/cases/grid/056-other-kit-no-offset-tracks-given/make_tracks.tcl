# toy kit tracks
make_tracks M1 -x_offset 0.1 -x_pitch 0.2 -y_offset 0.1 -y_pitch 0.2
make_tracks M2 -x_offset 0.1 -x_pitch 0.2 -y_offset 0.1 -y_pitch 0.2
