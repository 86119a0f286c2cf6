"""driverail design inputs"""
