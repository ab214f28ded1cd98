* antenna of reflection 0.5 at gamma_deg against 50 ohm, resistance and series reactance at f
* the reactance is a coil for a positive angle and a capacitor for a negative one; the other element is a short
.subckt antenna p vss gamma_deg=0 f=2.44g
r1 p a {50*0.75/((1-0.5*cos(gamma_deg*3.14159265/180))*(1-0.5*cos(gamma_deg*3.14159265/180))+0.25*sin(gamma_deg*3.14159265/180)*sin(gamma_deg*3.14159265/180))}
l1 a b {max(100*0.5*sin(gamma_deg*3.14159265/180)/((1-0.5*cos(gamma_deg*3.14159265/180))*(1-0.5*cos(gamma_deg*3.14159265/180))+0.25*sin(gamma_deg*3.14159265/180)*sin(gamma_deg*3.14159265/180)),0)/(2*3.14159265*f)+1e-15}
c1 b vss {1/(2*3.14159265*f*max(-100*0.5*sin(gamma_deg*3.14159265/180)/((1-0.5*cos(gamma_deg*3.14159265/180))*(1-0.5*cos(gamma_deg*3.14159265/180))+0.25*sin(gamma_deg*3.14159265/180)*sin(gamma_deg*3.14159265/180)),1e-6))}
.ends antenna
