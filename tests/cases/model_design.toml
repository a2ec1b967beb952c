# Class-E design cases in the normalisation V_DD = 1, R = 1, omega = 1, with published figures
# typed in from the literature that the thesis' chapter 3 builds on and from its table 3.2

[[case]]
name = "rf_choke"
about = "ideal switch, RF-choke DC feed, 50 % duty: the textbook Class-E design set"
q = 0.0
duty = 0.5
m_on = 0.0
m_off = inf
expect = { K_P = 0.5768, K_C = 0.1836, K_X = 1.1525 }

[[case]]
name = "finite_feed"
about = "ideal switch, finite DC feed at q = 1.412, 50 % duty: greatest output power, no excess reactance"
q = 1.412
duty = 0.5
m_on = 0.0
m_off = inf
expect = { K_P = 1.365, K_C = 0.685, K_L = 0.732 }

[[case]]
name = "table_3_2"
about = "the thesis' table 3.2: m_on = 0.01, m_off = 1000, q = 1.412, infinite loaded Q"
q = 1.412
duty = 0.5
m_on = 0.01
m_off = 1000.0
expect = { K_L = 0.725, K_C = 0.692, K_P = 1.27, K_X = 0.0186, eta = 0.9543 }
