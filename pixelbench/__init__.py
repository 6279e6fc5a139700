"""Command benches of the pixel front end"""
