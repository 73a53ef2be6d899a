"""ngspice runs"""
