"""The reset synchroniser as a timed path"""
