// orcapla assembly: G and C of the circuit from the device operating points
// of a dump, following ngspice's BSIM4 small-signal load, and the static
// currents j of a state

#include "orcapla.h"

#include <cmath>
#include <sstream>

namespace orcapla {

namespace {

class Assembler {
public:
    Assembler(const Circuit &circuit, const Dump *dump) : circuit_(circuit), dump_(dump) {}

    Model build()
    {
        // unknowns: every node that is not a supply, then the port branch
        for (size_t e = 0; e < circuit_.elements.size(); ++e) {
            const Element &element = circuit_.elements[e];
            for (const auto &node : element.nodes) {
                add_node(node);
            }
            if (element.kind == Kind::mosfet) {
                if (body_network(element)) {
                    for (const char *suffix : {"#body", "#dbody", "#sbody"}) {
                        add_node(element.name + suffix);
                    }
                }
                if (series_conductance(*dump_, element, "nrd") > 0.0) add_node(element.name + "#drain");
                if (series_conductance(*dump_, element, "nrs") > 0.0) add_node(element.name + "#source");
            }
        }
        if (!model_.index.count(circuit_.port)) {
            throw Failure("port node " + circuit_.port + " is not connected to any element");
        }
        model_.port = model_.index[circuit_.port];
        model_.branch = static_cast<int>(model_.unknowns.size());
        model_.unknowns.push_back(circuit_.port + "#branch");
        model_.size = static_cast<int>(model_.unknowns.size());
        model_.temperature = circuit_.temperature;

        for (size_t e = 0; e < circuit_.elements.size(); ++e) {
            const Element &element = circuit_.elements[e];
            model_.element_names.push_back(element.name);
            model_.element_classes.push_back(element.kind_class);
            model_.element_groups.push_back(element.group);
            switch (element.kind) {
            case Kind::resistor: resistor(element, static_cast<int>(e)); break;
            case Kind::capacitor: capacitor(element, static_cast<int>(e)); break;
            case Kind::mosfet: mosfet(element, static_cast<int>(e)); break;
            case Kind::diode: diode(element, static_cast<int>(e)); break;
            }
        }

        // rshunt from every node to ground, as ngspice adds it
        int shunt = static_cast<int>(model_.element_names.size());
        if (circuit_.rshunt > 0) {
            model_.element_names.push_back("rshunt");
            model_.element_classes.push_back("rshunt");
            model_.element_groups.push_back("-");
            for (int i = 0; i < model_.branch; ++i) {
                model_.stamps.push_back({i, i, 1.0 / circuit_.rshunt, 0.0, shunt});
            }
        }

        // voltage-driven port: v(port) = u, pin current = -i(branch)
        int source = static_cast<int>(model_.element_names.size());
        model_.element_names.push_back("port source");
        model_.element_classes.push_back("source");
        model_.element_groups.push_back("-");
        model_.stamps.push_back({model_.port, model_.branch, 1.0, 0.0, source});
        model_.stamps.push_back({model_.branch, model_.port, 1.0, 0.0, source});
        model_.B = Eigen::VectorXd::Zero(model_.size);
        model_.B(model_.branch) = -1.0;
        model_.L = Eigen::VectorXd::Zero(model_.size);
        model_.L(model_.branch) = -1.0;
        model_.has_port = true;

        std::vector<Triplet> g, c;
        for (const auto &stamp : model_.stamps) {
            if (stamp.g != 0.0) g.emplace_back(stamp.row, stamp.column, stamp.g);
            if (stamp.c != 0.0) c.emplace_back(stamp.row, stamp.column, stamp.c);
        }
        model_.G.resize(model_.size, model_.size);
        model_.C.resize(model_.size, model_.size);
        model_.G.setFromTriplets(g.begin(), g.end());
        model_.C.setFromTriplets(c.begin(), c.end());
        return model_;
    }

private:
    const Circuit &circuit_;
    const Dump *dump_;
    Model model_;
    int element_ = -1;

    bool body_network(const Element &element)
    {
        double mode = value(element, "rbodymod");
        if (mode != 0.0 && mode != 1.0) {
            throw Failure("device " + element.name + " has rbodymod " + std::to_string(mode) +
                          "; only 0 and 1 are assembled");
        }
        return mode == 1.0;
    }

    double value(const Element &element, const char *name)
    {
        if (!dump_) {
            throw Failure("element " + element.name + " needs a dump");
        }
        return quantity(*dump_, element, name);
    }

    void add_node(const std::string &node)
    {
        if (circuit_.ground.count(node) || node == "0" || model_.index.count(node)) {
            return;
        }
        model_.index[node] = static_cast<int>(model_.unknowns.size());
        model_.unknowns.push_back(node);
    }

    int node(const std::string &name)
    {
        if (circuit_.ground.count(name) || name == "0") {
            return -1;
        }
        auto found = model_.index.find(name);
        if (found == model_.index.end()) {
            throw Failure("node " + name + " is not in the circuit");
        }
        return found->second;
    }

    void add(int row, int column, double g, double c)
    {
        if (row < 0 || column < 0 || (g == 0.0 && c == 0.0)) {
            return;
        }
        model_.stamps.push_back({row, column, g, c, element_});
    }

    // two-terminal admittance g + s c between a and b
    void branch(int a, int b, double g, double c)
    {
        add(a, a, g, c);
        add(b, b, g, c);
        add(a, b, -g, -c);
        add(b, a, -g, -c);
    }

    void resistor(const Element &element, int e)
    {
        element_ = e;
        double resistance = element.value_given ? element.value : value(element, "resistance");
        // ngspice simulates a negative value as it is (the extracted metal
        // resistors of 0.02 um width come out negative after the model's dw)
        if (resistance == 0.0 || !std::isfinite(resistance)) {
            throw Failure("resistor " + element.name + " has resistance " + std::to_string(resistance));
        }
        branch(node(element.nodes[0]), node(element.nodes[1]), 1.0 / resistance, 0.0);
    }

    void capacitor(const Element &element, int e)
    {
        element_ = e;
        branch(node(element.nodes[0]), node(element.nodes[1]), 0.0, element.value);
    }

    void diode(const Element &element, int e)
    {
        element_ = e;
        branch(node(element.nodes[0]), node(element.nodes[1]), value(element, "gd"), value(element, "cd"));
    }

    // BSIM4 quasi-static small-signal stamps (rgatemod 0, rdsmod 0, no gate
    // tunnelling), with the values of the dump, which ngspice has already
    // multiplied by the device multiplier m
    void mosfet(const Element &element, int e)
    {
        element_ = e;
        for (const char *flag : {"rgatemod", "trnqsmod", "acnqsmod"}) {
            if (value(element, flag) != 0.0) {
                throw Failure("device " + element.name + " has " + flag + " set; it is not assembled");
            }
        }
        // the sky130 wrappers pass a multiplier only as m; the dump must
        // carry the netlist's
        double m_dump = value(element, "m");
        if (std::fabs(m_dump - element.multiplier) > 1e-5 * std::fabs(element.multiplier)) {
            std::ostringstream text;
            text << "device " << element.name << " has m " << m_dump << " in the dump but "
                 << element.multiplier << " in the netlist";
            throw Failure(text.str());
        }
        bool body = body_network(element);
        const std::string &name = element.name;
        int g = node(element.nodes[1]);
        int b = node(element.nodes[3]);

        // series resistances to the internal drain and source
        double gdpr = series_conductance(*dump_, element, "nrd");
        double gspr = series_conductance(*dump_, element, "nrs");
        int d_outer = node(element.nodes[0]);
        int s_outer = node(element.nodes[2]);
        int d = gdpr > 0.0 ? node(name + "#drain") : d_outer;
        int s = gspr > 0.0 ? node(name + "#source") : s_outer;
        if (gdpr > 0.0) branch(d, d_outer, gdpr, 0.0);
        if (gspr > 0.0) branch(s, s_outer, gspr, 0.0);
        int bp = body ? node(name + "#body") : b;
        int db = body ? node(name + "#dbody") : b;
        int sb = body ? node(name + "#sbody") : b;

        double gm = value(element, "gm"), gds = value(element, "gds"), gmbs = value(element, "gmbs");
        double gbd = value(element, "gbd"), gbs = value(element, "gbs");
        double cgg = value(element, "cgg"), cgd = value(element, "cgd"), cgs = value(element, "cgs");
        double cdg = value(element, "cdg"), cdd = value(element, "cdd"), cds = value(element, "cds");
        double cbg = value(element, "cbg"), cbd = value(element, "cbd"), cbs = value(element, "cbs");
        double capbd = value(element, "capbd"), capbs = value(element, "capbs");
        double cgso = value(element, "cgso"), cgdo = value(element, "cgdo"), cgbo = value(element, "cgbo");
        double vds = value(element, "vds");

        double csg = -(cdg + cgg + cbg);
        double csd = -(cdd + cgd + cbd);
        double css = -(cds + cgs + cbs);
        double cdb = -(cdd + cdg + cds);

        bool forward = vds >= 0.0;
        double Gm, Gmbs, fwd, rev;
        double xcggb = cgg + cgdo + cgso + cgbo;
        double xcgdb, xcgsb, xcdgb, xcsgb, xcddb, xcdsb, xcsdb, xcssb;
        double xcdbb, xcsbb, xcbdb, xcbsb, xcdbdb = 0.0, xcsbsb = 0.0;
        double xcbgb = cbg - cgbo;
        if (forward) {
            Gm = gm; Gmbs = gmbs; fwd = gm + gmbs; rev = 0.0;
            xcgdb = cgd - cgdo;
            xcgsb = cgs - cgso;
            xcdgb = cdg - cgdo;
            xcsgb = csg - cgso;
            xcddb = cdd + capbd + cgdo;
            xcdsb = cds;
            xcsdb = csd;
            xcssb = capbs + cgso + css;
            if (body) {
                xcdbb = cdb;
                xcsbb = -(xcsgb + xcsdb + xcssb) + capbs;
                xcbdb = cbd;
                xcbsb = cbs;
                xcdbdb = -capbd;
                xcsbsb = -capbs;
            } else {
                xcdbb = -(xcdgb + xcddb + xcdsb);
                xcsbb = -(xcsgb + xcsdb + xcssb);
                xcbdb = cbd - capbd;
                xcbsb = cbs - capbs;
            }
        } else {
            Gm = -gm; Gmbs = -gmbs; fwd = 0.0; rev = gm + gmbs;
            xcgdb = cgs - cgdo;
            xcgsb = cgd - cgso;
            xcdgb = csg - cgdo;
            xcsgb = cdg - cgso;
            xcddb = capbd + cgdo + css;
            xcdsb = csd;
            xcsdb = cds;
            xcssb = cdd + capbs + cgso;
            if (body) {
                xcdbb = -(xcdgb + xcddb + xcdsb) + capbd;
                xcsbb = cdb;
                xcbdb = cbs;
                xcbsb = cbd;
                xcdbdb = -capbd;
                xcsbsb = -capbs;
            } else {
                xcdbb = -(xcdgb + xcddb + xcdsb);
                xcsbb = -(xcsgb + xcsdb + xcssb);
                xcbdb = cbs - capbd;
                xcbsb = cbd - capbs;
            }
        }
        double xcgbb = -(xcggb + xcgdb + xcgsb);
        double xcbbb = -(xcbdb + xcbgb + xcbsb);
        double gjbd = body ? 0.0 : gbd;
        double gjbs = body ? 0.0 : gbs;

        // gate row
        add(g, g, 0.0, xcggb);
        add(g, d, 0.0, xcgdb);
        add(g, s, 0.0, xcgsb);
        add(g, bp, 0.0, xcgbb);

        // drain row
        add(d, d, gds + gbd + rev, xcddb);
        add(d, g, Gm, xcdgb);
        add(d, s, -(gds + fwd), xcdsb);
        add(d, bp, Gmbs - gjbd, xcdbb);

        // source row
        add(s, d, -(gds + rev), xcsdb);
        add(s, g, -Gm, xcsgb);
        add(s, s, gds + gbs + fwd, xcssb);
        add(s, bp, -(gjbs + Gmbs), xcsbb);

        // body row
        add(bp, d, -gjbd, xcbdb);
        add(bp, g, 0.0, xcbgb);
        add(bp, s, -gjbs, xcbsb);
        add(bp, bp, gjbd + gjbs, xcbbb);

        if (!body) {
            return;
        }

        // junctions to the internal drain and source body nodes, and the
        // body resistor network (conductances are per unit of m)
        double m = value(element, "m");
        auto conductance = [&](const char *name) {
            double r = value(element, name);
            return m * (r < 1e-3 ? 1e3 : 1.0 / r);
        };
        double grbdb = conductance("rbdb"), grbsb = conductance("rbsb");
        double grbpb = conductance("rbpb"), grbps = conductance("rbps"), grbpd = conductance("rbpd");

        add(d, db, -gbd, xcdbdb);
        add(s, sb, -gbs, xcsbsb);
        add(db, d, -gbd, xcdbdb);
        add(db, db, gbd + grbpd + grbdb, -xcdbdb);
        add(db, bp, -grbpd, 0.0);
        add(db, b, -grbdb, 0.0);
        add(bp, db, -grbpd, 0.0);
        add(bp, b, -grbpb, 0.0);
        add(bp, sb, -grbps, 0.0);
        add(bp, bp, grbpd + grbps + grbpb, 0.0);
        add(sb, s, -gbs, xcsbsb);
        add(sb, bp, -grbps, 0.0);
        add(sb, b, -grbsb, 0.0);
        add(sb, sb, gbs + grbps + grbsb, -xcsbsb);
        add(b, db, -grbdb, 0.0);
        add(b, bp, -grbpb, 0.0);
        add(b, sb, -grbsb, 0.0);
        add(b, b, grbsb + grbdb + grbpb, 0.0);
    }
};

} // namespace

Model assemble(const Circuit &circuit, const Dump &dump)
{
    Assembler assembler(circuit, &dump);
    return assembler.build();
}

// static currents of the state, for j: every element's current leaving
// each node, and the port branch

namespace {

double voltage_of(const std::map<std::string, double> &voltages, const std::string &node)
{
    if (node == "0") {
        return 0.0;
    }
    auto found = voltages.find(node);
    if (found == voltages.end()) {
        throw Failure("node " + node + " has no voltage in the state");
    }
    return found->second;
}

} // namespace

void attach_state(Model &model, const Circuit &circuit, const Dump &dump, const Raw &raw, long point)
{
    if (raw.complex) {
        throw Failure("a state needs real node voltages, and the raw file holds complex data");
    }
    if (point < 0 || point >= static_cast<long>(raw.points.size())) {
        throw Failure("state point " + std::to_string(point) + " is outside the raw file's " +
                      std::to_string(raw.points.size()) + " points");
    }
    std::map<std::string, double> voltages;
    const auto &row = raw.points[point];
    for (size_t i = 0; i < raw.names.size(); ++i) {
        voltages[raw.names[i]] = row[i];
    }
    std::string branch_name = "i(v" + circuit.port + ")";
    auto branch_found = voltages.find(branch_name);
    if (branch_found == voltages.end()) {
        branch_found = voltages.find("v" + circuit.port + "#branch");
    }
    if (branch_found == voltages.end()) {
        throw Failure("raw file has no current of the port source v" + circuit.port);
    }

    model.x = Eigen::VectorXd::Zero(model.size);
    for (int i = 0; i < model.branch; ++i) {
        if (!derived_node(model.unknowns[i])) {
            model.x(i) = voltage_of(voltages, model.unknowns[i]);
        }
    }
    model.x(model.branch) = branch_found->second;
    model.input = voltage_of(voltages, circuit.port);

    Eigen::VectorXd f = Eigen::VectorXd::Zero(model.size);
    auto at = [&](const std::string &node) -> int {
        auto found = model.index.find(node);
        return found == model.index.end() ? -1 : found->second;
    };
    auto leave = [&](const std::string &from, const std::string &to, double current) {
        int a = at(from), b = at(to);
        if (a >= 0) f(a) += current;
        if (b >= 0) f(b) -= current;
    };
    auto v = [&](const std::string &node) { return voltage_of(voltages, node); };

    for (const auto &element : circuit.elements) {
        const auto &n = element.nodes;
        switch (element.kind) {
        case Kind::resistor: {
            double r = element.value_given ? element.value : quantity(dump, element, "resistance");
            leave(n[0], n[1], (v(n[0]) - v(n[1])) / r);
            break;
        }
        case Kind::capacitor:
            break;
        case Kind::diode:
            leave(n[0], n[1], quantity(dump, element, "id"));
            break;
        case Kind::mosfet: {
            bool body = quantity(dump, element, "rbodymod") == 1.0;
            std::string bp = body ? element.name + "#body" : n[3];
            std::string db = body ? element.name + "#dbody" : n[3];
            std::string sb = body ? element.name + "#sbody" : n[3];

            // The source by vgs and by vbs must agree, or dump and raw file
            // hold different states.
            double type = element.polarity;
            double vgs = type * quantity(dump, element, "vgs");
            double vbs = type * quantity(dump, element, "vbs");
            double mode = quantity(dump, element, "vds") >= 0.0 ? 1.0 : -1.0;
            double id = type * mode * quantity(dump, element, "id");
            double ibd = type * quantity(dump, element, "ibd");
            double ibs = type * quantity(dump, element, "ibs");
            double isub = type * quantity(dump, element, "isub");
            double isub_drain = mode > 0.0 ? isub : 0.0;
            double isub_source = mode > 0.0 ? 0.0 : isub;
            double igidl = type * quantity(dump, element, "igidl");
            double igisl = type * quantity(dump, element, "igisl");
            double source_by_gate = v(n[1]) - vgs;
            double source_by_body = v(bp) - vbs;
            if (std::fabs(source_by_gate - source_by_body) > 1e-4 + 1e-5 * std::fabs(source_by_gate)) {
                throw Failure("device " + element.name + " puts its source at " + std::to_string(source_by_gate) +
                              " V by vgs but " + std::to_string(source_by_body) +
                              " V by vbs; dump and state differ");
            }

            // ngspice leaves the internal drain and source out of its output.
            // We solve KCL at each of them (device currents, series resistor
            // and rshunt) rather than rebuild them from the printed vgs and
            // vds, whose six digits leave microamps of residual in j. At a
            // transient state the displacement current into the node is not
            // in the dump, so it is left out of that balance.
            std::string dp = n[0], sp = n[2];
            double gdpr = series_conductance(dump, element, "nrd");
            double gspr = series_conductance(dump, element, "nrs");
            double gshunt = circuit.rshunt > 0 ? 1.0 / circuit.rshunt : 0.0;
            if (gspr > 0.0) {
                sp = element.name + "#source";
                double leaving = -id - ibs + isub_source + igisl;
                if (!voltages.count(sp)) voltages[sp] = (gspr * v(n[2]) - leaving) / (gspr + gshunt);
                leave(n[2], sp, gspr * (v(n[2]) - v(sp)));
            }
            if (gdpr > 0.0) {
                dp = element.name + "#drain";
                double leaving = id - ibd + isub_drain + igidl;
                if (!voltages.count(dp)) voltages[dp] = (gdpr * v(n[0]) - leaving) / (gdpr + gshunt);
                leave(n[0], dp, gdpr * (v(n[0]) - v(dp)));
            }
            int index_dp = at(dp), index_sp = at(sp);
            if (index_dp >= 0) model.x(index_dp) = v(dp);
            if (index_sp >= 0) model.x(index_sp) = v(sp);

            // currents are in the n-channel frame of BSIM4, and the channel
            // and impact-ionisation currents in that of the effective drain
            leave(dp, sp, id);
            leave(db, dp, ibd);
            leave(sb, sp, ibs);
            leave(dp, bp, isub_drain);
            leave(sp, bp, isub_source);
            leave(dp, bp, igidl);
            leave(sp, bp, igisl);
            if (body) {
                double m = quantity(dump, element, "m");
                auto through = [&](const std::string &a, const std::string &b, const char *name) {
                    double r = quantity(dump, element, name);
                    double g = m * (r < 1e-3 ? 1e3 : 1.0 / r);
                    leave(a, b, g * (v(a) - v(b)));
                };
                through(db, bp, "rbpd");
                through(db, n[3], "rbdb");
                through(bp, n[3], "rbpb");
                through(sb, bp, "rbps");
                through(sb, n[3], "rbsb");
            }
            break;
        }
        }
    }
    if (circuit.rshunt > 0) {
        for (int i = 0; i < model.branch; ++i) {
            f(i) += model.x(i) / circuit.rshunt;
        }
    }
    f(model.port) += model.x(model.branch);
    f(model.branch) = model.x(model.port);
    model.j = f;
    model.has_state = true;
}

} // namespace orcapla
