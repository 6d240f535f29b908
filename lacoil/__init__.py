"""lacoil measurement code"""
