"""seiq: quadrature clock generator on SKY130, model and measurement code."""
