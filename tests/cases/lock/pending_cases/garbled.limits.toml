kind = "models"
[[spec]
name = "power_quadrature"
