proc draw_integrator1 {} {}
