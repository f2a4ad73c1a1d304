// orcapla model files: a model saved and loaded, for the tuples of the TPWL
// load models

#include "orcapla.h"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>

namespace orcapla {

// model file: the magic line, then binary fields in the host's byte order,
// so a file is read back on the kind of machine that wrote it

namespace {

const char *const model_magic = "orcapla model 1";

void put_integer(std::ostream &out, int64_t value)
{
    out.write(reinterpret_cast<const char *>(&value), sizeof value);
}

void put_real(std::ostream &out, double value)
{
    out.write(reinterpret_cast<const char *>(&value), sizeof value);
}

void put_vector(std::ostream &out, const Eigen::VectorXd &vector)
{
    for (int i = 0; i < vector.size(); ++i) {
        put_real(out, vector(i));
    }
}

void put_sparse(std::ostream &out, const Sparse &matrix)
{
    put_integer(out, matrix.nonZeros());
    for (int k = 0; k < matrix.outerSize(); ++k) {
        for (Sparse::InnerIterator it(matrix, k); it; ++it) {
            put_integer(out, it.row());
            put_integer(out, it.col());
            put_real(out, it.value());
        }
    }
}

} // namespace

void save_model(const Model &model, const std::string &path)
{
    std::string temporary = path + ".tmp";
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        if (!out) {
            throw Failure("cannot write model file " + temporary);
        }
        out << model_magic << '\n';
        put_integer(out, model.size);
        put_integer(out, model.port);
        put_integer(out, model.branch);
        put_real(out, model.input);
        put_real(out, model.temperature);
        put_integer(out, model.has_state ? 1 : 0);
        for (const auto &name : model.unknowns) {
            put_integer(out, static_cast<int64_t>(name.size()));
            out.write(name.data(), static_cast<std::streamsize>(name.size()));
        }
        put_sparse(out, model.G);
        put_sparse(out, model.C);
        put_vector(out, model.B);
        put_vector(out, model.L);
        if (model.has_state) {
            put_vector(out, model.x);
            put_vector(out, model.j);
        }
        out.flush();
        if (!out) {
            std::remove(temporary.c_str());
            throw Failure("writing model file " + temporary + " failed");
        }
    }
    if (std::rename(temporary.c_str(), path.c_str()) != 0) {
        std::remove(temporary.c_str());
        throw Failure("cannot move " + temporary + " to " + path);
    }
}

namespace {

class ModelReader {
public:
    explicit ModelReader(const std::string &path) : path_(path), in_(path, std::ios::binary)
    {
        if (!in_) {
            throw Failure("model file " + path + " is missing");
        }
        in_.seekg(0, std::ios::end);
        remaining_ = static_cast<uint64_t>(in_.tellg());
        in_.seekg(0, std::ios::beg);
    }

    void magic()
    {
        std::string line;
        if (!std::getline(in_, line) || line != model_magic) {
            throw Failure("model file " + path_ + " does not begin with '" + model_magic + "'");
        }
        remaining_ -= line.size() + 1;
    }

    int64_t integer(const std::string &what)
    {
        int64_t value;
        take(&value, sizeof value, what);
        return value;
    }

    // a count of records of record_bytes each, which the rest of the file must hold
    int64_t count(const std::string &what, uint64_t record_bytes)
    {
        int64_t value = integer(what);
        if (value < 0 || static_cast<uint64_t>(value) > remaining_ / record_bytes) {
            throw Failure("model file " + path_ + " is garbled at " + what + " (" + std::to_string(value) + ")");
        }
        return value;
    }

    double real(const std::string &what)
    {
        double value;
        take(&value, sizeof value, what);
        if (!std::isfinite(value)) {
            throw Failure("model file " + path_ + " is garbled at " + what + " (not finite)");
        }
        return value;
    }

    std::string text(const std::string &what)
    {
        int64_t length = count(what, 1);
        std::string value(static_cast<size_t>(length), '\0');
        take(&value[0], value.size(), what);
        return value;
    }

    Eigen::VectorXd vector(int size, const std::string &what)
    {
        Eigen::VectorXd value(size);
        for (int i = 0; i < size; ++i) {
            value(i) = real(what);
        }
        return value;
    }

    Sparse sparse(int size, const std::string &what)
    {
        int64_t entries = count(what + " entry count", 24);
        std::vector<Triplet> triplets;
        triplets.reserve(static_cast<size_t>(entries));
        for (int64_t k = 0; k < entries; ++k) {
            int64_t row = integer(what + " row"), column = integer(what + " column");
            double value = real(what + " value");
            if (row < 0 || row >= size || column < 0 || column >= size) {
                throw Failure("model file " + path_ + " is garbled at " + what + " entry " + std::to_string(k) +
                              " (" + std::to_string(row) + ", " + std::to_string(column) + ")");
            }
            triplets.emplace_back(static_cast<int>(row), static_cast<int>(column), value);
        }
        Sparse matrix(size, size);
        matrix.setFromTriplets(triplets.begin(), triplets.end());
        return matrix;
    }

    void end()
    {
        if (remaining_ != 0) {
            throw Failure("model file " + path_ + " has " + std::to_string(remaining_) + " bytes after its end");
        }
    }

private:
    std::string path_;
    std::ifstream in_;
    uint64_t remaining_ = 0;

    void take(void *data, size_t bytes, const std::string &what)
    {
        if (bytes > remaining_ || !in_.read(static_cast<char *>(data), static_cast<std::streamsize>(bytes))) {
            throw Failure("model file " + path_ + " is truncated at " + what);
        }
        remaining_ -= bytes;
    }
};

} // namespace

Model load_model(const std::string &path)
{
    ModelReader reader(path);
    reader.magic();
    Model model;
    int64_t size = reader.count("size", 8);
    int64_t port = reader.integer("port");
    int64_t branch = reader.integer("branch");
    if (size < 1 || port < -1 || port >= size || branch < -1 || branch >= size || (port >= 0 && port == branch)) {
        throw Failure("model file " + path + " is garbled: size " + std::to_string(size) + ", port " +
                      std::to_string(port) + ", branch " + std::to_string(branch));
    }
    model.size = static_cast<int>(size);
    model.port = static_cast<int>(port);
    model.branch = static_cast<int>(branch);
    model.input = reader.real("input");
    model.temperature = reader.real("temperature");
    int64_t state = reader.integer("state flag");
    if (state != 0 && state != 1) {
        throw Failure("model file " + path + " is garbled at the state flag (" + std::to_string(state) + ")");
    }
    model.has_state = state == 1;
    for (int i = 0; i < model.size; ++i) {
        std::string name = reader.text("unknown " + std::to_string(i));
        if (name.empty() || model.index.count(name)) {
            throw Failure("model file " + path + " is garbled at unknown " + std::to_string(i) + " ('" + name + "')");
        }
        model.index[name] = i;
        model.unknowns.push_back(name);
    }
    model.G = reader.sparse(model.size, "G");
    model.C = reader.sparse(model.size, "C");
    model.B = reader.vector(model.size, "B");
    model.L = reader.vector(model.size, "L");
    if (model.has_state) {
        model.x = reader.vector(model.size, "x");
        model.j = reader.vector(model.size, "j");
    }
    reader.end();
    model.has_port = true;
    model.origin = "loaded";
    return model;
}

} // namespace orcapla
