"""ONECIM measurement code: figures taken from ngspice waveforms outside meas."""
